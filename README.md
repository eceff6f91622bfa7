Heasly is a triple-slope time-stretching time-to-digital converter for IHP SG13G2 with 1.2 V sg13_lv devices. It converts the interval between a start and a stop edge into a 13-bit code of 125 ps over 1 us, from a 250 MHz clock.

```
  iref 10 uA
      |
 +----------+ vbn vcn vbp vcp  +--------------------------- tdc_core ----------------------------+
 | tdc_bias |----------------->| tdc_sources --idn,iup,ist--> tdc_switches ==cf,cst==> tdc_caps  |
 +----------+                  |   (each source steered at its twin cascode gates, dumps on vchg)|
 +----------+ vchg             |                                  |                             |
 | tdc_vbuf |----------------->|------- precharge and dumps -------+    inn=cf, inp=cst          |
 +----------+                  |                                     tdc_comp (offset stored)   |
                               +---------------------^------------------------|-----------------+
                                   up_en dn_en st_en pre_en az_en, clk        | cmp
  start stop clk rst_n cal --> input buffers --> tdc_logic (SystemVerilog, d_cosim) <+
                                        --> code[12:0] valid discard overrange ready offset[7:0]
```

A coarse counter counts whole clock periods, and one stretcher measures the fractions of a period at both ends, stretched by 32 and counted by the same clock.

## 1 Design

The front fine time, from the start edge to the second clock edge after it, discharges Cf (500 fF) at I_dn (18.75 uA). The back fine time, from the stop edge to the next clock edge, recharges it at I_up. Cst (2 pF) then runs down from Vchg at I_st (I_dn / 8) until the comparator finds it below Cf, while the clock counts the ramp. The stretch factor is (Cst / Cf)(I_dn / I_st) = 32, so one count of the ramp is one LSB. The logic forms the code 32 (N - 1) + F less the offset K that a calibration conversion after reset stores, and discards intervals shorter than a period.

The blocks are listed below. Each analog block is one hand-written SPICE subcircuit in analog/, and the logic is SystemVerilog in rtl/, co-simulated in ngspice through d_cosim and Verilator.

| Block        | Function |
|--------------|----------|
| tdc_bias     | 10 uA reference into an NMOS diode, low-voltage cascode biases for NMOS and PMOS |
| tdc_sources  | mirror devices of I_up (PMOS mirror fed by 8 NMOS units), I_dn (8 units) and I_st (1 unit), 2.34 uA a unit |
| tdc_switches | twin steering cascodes for each source with their gate drivers, precharge switches, cst copies of the cf devices |
| tdc_caps     | cap_cmim units of 250 fF, Cf 2 and Cst 8, a small Cst make-up, in a ring of dummies |
| tdc_comp     | NMOS preamplifier with output offset storage, latch on the falling clock edge |
| tdc_vbuf     | poly divider to 0.70 VDDA and a two-stage Miller OTA driving Vchg |
| tdc_core     | sources, switches, caps and comparator, the block to be drawn |
| tdc          | the whole converter with input buffers and the logic |
| tdc_logic    | splitter, sequencer, counters, code combination and discard |

## 2 Building and testing

The project needs the IHP SG13G2 PDK in $PDK_ROOT, ngspice 45, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, and the `signoff` command, which judges every figure against the specification's locked limits. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every row still failing stands in signoff/pending with its reason.

The commands are listed below.

| Command | Action |
|---------|--------|
| `make check` | the test command: logic library, logic and loop-gain tests, `signoff run` on every configuration, then the pending list |
| `make test` | logic library for d_cosim, Icarus test of tdc_logic, pytest |
| `make sim-main CORNER=tt` | one bench at one corner through `signoff sim` (any bench name after `sim-`) |
| `make ledger` | capacitor ledger of cf and cst at the three corners, outside CI |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI |
| `.ci/run` | what CI runs: tools, Python packages, `make clean` and `make check` |

## 3 Results

The figures below are schematic figures from the `.ci/run` on a clean clone of commit cec47a1 (`signoff run signoff/tdc.toml`, build/signoff/tdc/spec/values.csv), in which the core has no estimated wire loads because it is drawn. The mismatch rows are 3-sigma figures of 30 (up/down) and 20 (stretch factor) fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot |
|-----|-------|----|---------|--------|
| conversion error (LSB), main | ±1 at tt, ±2 | -1 to 0 | -1 to 0 | -1 to 0 |
| offset (LSB), main | reported | 0 | 0 | 0 |
| discard, main | 1 | 1 | 1 | 1 |
| ready time (ns), main, worst | ≤ 440 | 360.4 | 360.5 | 360.4 |
| analog power (mW), main | ≤ 0.5 at tt | 0.157 | | |
| stretch factor, stretch | 31.68 to 32.32 | 31.99 | 31.92 | 31.97 |
| stretch factor under mismatch, 3 sigma of 20 (stretch row) | 31.68 to 32.32 | 29.92 to 34.09 | | |
| precharge buffer phase margin (deg), vbuf, least of four states | ≥ 55 | 71.4 | 73.7 | 66.5 |
| precision (LSB, estimate from .noise), noise (stretch row) | ≤ 0.2 | 0.074 | 0.066 | 0.094 |
| up/down mismatch (%), 3 sigma of 30 (stretch row) | ±1 | -0.76 to 0.33 | | |

The drawn core (layout/tdc_core.py, doc/layout_tdc_core.png) passes DRC and LVS and its planted open Cst unit is caught, but its stretch factor on the extracted netlist misses (34.06, 34.82 and 32.41, from `signoff sim signoff/tdc_core.toml stretch`; doc/failures), so signoff/tdc.toml still simulates the core's schematic. The stretch factor under mismatch misses its 3-sigma bound (a stretch row, which gates nothing); its cause, among the one-to-eight source ratio, the comparator's stored offset and the balance copies, was not isolated. The capacitor ledger is in doc/capacitor_ledger.rst and the split of the main bench's errors in doc/error_split.rst. The model, the logic bench, the reset test, the OpenROAD flow, the datasheet and the two-channel version are not built yet. Every open item is listed in signoff/pending.

## 4 Files

| Folder | Contents |
|--------|----------|
| analog | one SPICE subcircuit per block |
| rtl | logic and the Makefile of its d_cosim library |
| layout | klayout.db script that draws tdc_core |
| bench | ngspice benches, the loop-gain post-processing and the error split |
| signoff | sign-off configurations, locked limits, pending list, crossings configuration |
| tests | logic testbench, tests of the loop-gain and error-split scripts, planted faults |
| doc | review table, capacitor ledger, error split, crossings, notes on design failures, layout picture |
