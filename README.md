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

The figures below are schematic figures with estimated wire loads, from `signoff sim signoff/tdc.toml BENCH --corner CORNER --samples 0` on the sources of the commit that adds this table. The mismatch figure is from the same command with `--samples 30`.

| Row | Limit | tt | ss_cold | ff_hot |
|-----|-------|----|---------|--------|
| conversion error (LSB), main | ±1 at tt, ±2 | +1, +2 | +1, +3 | -1, +1 |
| offset (LSB), main | reported | -1 | 0 | -1 |
| discard, main | 1 | 1 | 1 | 1 |
| ready time (ns), main | ≤ 440 | 356.4 | 364.5 | 348.4 |
| analog power (mW), main | ≤ 0.5 at tt | 0.120 | 0.103 | 0.138 |
| stretch factor, stretch | 31.68 to 32.32 | 29.94 to 30.70 | 30.37 to 31.95 | 29.54 to 29.72 |
| precharge buffer phase margin (deg), vbuf | ≥ 55 | 72.2 | 80.1 | 66.9 |
| follower phase margin (deg), follower | ≥ 55 | 75.9 | 83.3 | 68.4 |
| precision (LSB, estimate from .noise), noise | ≤ 0.2 | 0.074 | 0.061 | 0.102 |
| up/down mismatch (%), updown, nominal | ±1 at 3 sigma | -0.13 | -0.23 | -0.07 |
| up/down mismatch (%), updown, worst 3-sigma bound of 30 | ±1 | -0.65 | -0.80 | -0.65 |

The stretch factor misses at every corner, and the conversion error misses at tt (the typical row) and at ss_cold. The cst parasitic balance is short by about 22 fF and the up-idle follower is too slow for the front ramp, but neither accounts for the whole error yet (doc/failures). The model, the logic bench, the reset test, the OpenROAD flow, the drawn core, the planted faults, the datasheet and the two-channel version are not built yet. Every open item is listed in signoff/pending.

Two gaps are known from the last `signoff run`. The stretch_factor_mismatch row (a stretch row, which gates nothing) was not measured, because the stretch bench prints sf twice and the statistic needs one value a sample. The operating points of the vbuf and noise benches converged only through ngspice's transient fallback, so their figures stand until that is checked.

## 4 Files

| Folder | Contents |
|--------|----------|
| analog | one SPICE subcircuit per block |
| rtl | logic and the Makefile of its d_cosim library |
| bench | ngspice benches and the loop-gain post-processing |
| signoff | sign-off configuration, locked limits, pending list |
| tests | logic testbench and tests of the loop-gain script |
| doc | review of the plan and notes on design failures |
