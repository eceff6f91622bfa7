Heasly is a triple-slope time-stretching time-to-digital converter for IHP SG13G2 with 1.2 V sg13_lv devices. It converts the interval between a start and a stop edge into a 13-bit code of 125 ps over 1 us, from a 250 MHz clock.

```
  iref 10 uA
      |
 +----------+ vbn vcn vbp vcp  +--------------------------- tdc_core ----------------------------+
 | tdc_bias |----------------->| tdc_sources --idn,iup,ist--> tdc_switches ==cf,cst==> tdc_caps  |
 +----------+                  |   (down, up: twin cascode gates; stretch: at its cascode drain) |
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
| tdc_switches | twin steering cascodes for the down and up sources with their gate drivers, a fixed stretch cascode steered at its drain by two transmission gates, precharge switches, cst copies of the cf devices |
| tdc_caps     | cap_cmim units of 250 fF, Cf 2 and Cst 8, in a ring of dummies |
| tdc_comp     | NMOS preamplifier with output offset storage, latch on the falling clock edge |
| tdc_vbuf     | poly divider to 0.70 VDDA and a two-stage Miller OTA driving Vchg |
| tdc_core     | sources, switches, caps and comparator, drawn by layout/tdc_core.py |
| tdc          | the whole converter with input buffers and the logic |
| tdc_logic    | splitter, sequencer, counters, code combination and discard |

## 2 Building and testing

The project needs the IHP SG13G2 PDK in $PDK_ROOT, ngspice 45, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, and the `signoff` command, which judges every figure against the specification's locked limits. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every row still failing stands in signoff/pending with its reason.

The commands are listed below.

| Command | Action |
|---------|--------|
| `make check` | the test command: logic library, logic and loop-gain tests, `signoff run` on every configuration (side by side, each into build/check), then the pending list |
| `make test` | logic library for d_cosim, Icarus test of tdc_logic, pytest |
| `make sim-main CORNER=tt` | one bench at one corner through `signoff sim` (any bench name after `sim-`) |
| `make ledger` | capacitor ledger of cf and cst at the three corners, outside CI |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI |
| `.ci/run` | what CI runs: tools, Python packages, `make clean` and `make check` |

## 3 Results

The figures below come from one `signoff run signoff/tdc.toml` (run folder build/signoff/tdc) and one `signoff sim signoff/tdc_core.toml stretch --samples 0` (build/signoff/cst2), both on the sources of the commit that lists the drawn core in signoff/tdc.toml, run by hand before that commit. signoff/tdc.toml now simulates the core's capacitance-only extraction in every bench that holds the core (main, stretch, vbuf; each run's netlist carries the 276 extracted devices of the core), while tdc_bias and tdc_vbuf, which are not drawn, and the benches that hold only parts of the core (updown, noise) stay schematic; signoff's table therefore reads "on the schematic" for every row. The `.ci/run` of the commit reruns every row of both configurations and prints them with the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|-----|-------|----|---------|--------|---------|
| conversion error (LSB), main | ±1 typical, ±2 | -1 to 0 | -1 to 0 | -2 to -1 | extracted core |
| offset (LSB), main | reported | 0 | 0 | 0 | extracted core |
| discard, main | 1 | 1 | 1 | 1 | extracted core |
| ready time (ns), main, worst | ≤ 440 | 364.5 | 267.5 | 372.4 | extracted core |
| analog power (mW), main | ≤ 0.5 at tt | 0.186 | | | extracted core |
| stretch factor, stretch, signoff/tdc.toml | 31.68 to 32.32 | 32.09 | 31.91 | 32.12 | extracted core |
| stretch factor, stretch, signoff/tdc_core.toml | 31.68 to 32.32 | 32.08 | 31.92 | 32.12 | extracted core |
| stretch factor under mismatch (stretch row) | 31.68 to 32.32, 3 sigma of 20 | 31.77 to 32.37 (mean 32.067, sigma 0.100) | | | extracted core |
| precharge buffer phase margin (deg), vbuf, least of four states | ≥ 55 | 70.4 | 75.0 | 65.4 | extracted core |
| up/down mismatch (%), 3 sigma of 30 (stretch row) | ±1 | -0.76 to 0.28 | | | schematic |
| precision (LSB, estimate from .noise), noise (stretch row) | ≤ 0.2 | 0.074 | 0.062 | 0.100 | schematic |

Every main row is met on the extracted core (conversion_error_typical is judged at tt only, and -2 LSB at ff_hot is within conversion_error). The main bench takes about 50 minutes a corner on one thread, most of it the 2048-period settle wait after reset, so a whole CI run takes about an hour against the specification's aim of 30 minutes; looser integration tolerances were tried and dropped (doc/failures/main_bench_tolerance.md). The mismatch band misses its upper bound by 0.05; the row gates nothing. The stretch factor rises by about 0.075 between 84 and 228 ns of precharge before a conversion (doc/failures/stretch_precharge_history.md); the stretch bench precharges at least 128 ns. The drawn core passes DRC and LVS in its own configuration (signoff/tdc_core.toml), which also judges its stretch factor and catches the planted open Cst unit. The capacitor ledger is in doc/capacitor_ledger.rst, the crossed corners in doc/crossings.md, and the split of the main bench's errors, from an earlier core, in doc/error_split.rst. The model, the logic bench, the reset test, the OpenROAD flow, the datasheet and the two-channel version are not built yet. Every open item is listed in signoff/pending.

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
