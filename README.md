Heasly is a triple-slope time-stretching time-to-digital converter for IHP SG13G2 with 1.2 V sg13_lv devices. It converts the interval between a start and a stop edge into a 13-bit code of 125 ps over 1 us, from a 250 MHz clock.

```
  iref 10 uA
      |
 +----------+ vbn vcn vcd vcp  +--------------------------- tdc_core ----------------------------+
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

The front fine time, from the start edge to the second clock edge after it, discharges Cf (500 fF) at I_dn (18.75 uA). The back fine time, from the stop edge to the next clock edge, recharges it at I_up. The logic closes each window on the falling clock edge after the rising edge that ends its fine time, so both windows are padded by half a period and none is a runt, and the stretch window opens on that same falling edge. Cst (2 pF) then runs down from Vchg at I_st (I_dn / 8) until the comparator finds it below Cf, while the clock counts the ramp. The stretch factor is (Cst / Cf)(I_dn / I_st) = 32, so one count of the ramp is one LSB. It must hold for each fine time apart, with I_up in place of I_dn for the back one, because a start that moves by one LSB changes the code by S_front / 32 and a stop by S_back / 32. The logic forms the code 32 (N - 1) + F less the offset K that a calibration conversion after reset stores, and discards intervals shorter than a period. The calibration gives its own interval of exactly one period code 32, so that code's bin reaches up to one LSB below the period, and the logic discards code 32 with every code below it. The least code emitted is therefore 33, and some intervals just longer than a period are discarded as well (section 3).

The blocks are listed below. Each analog block is one hand-written SPICE subcircuit in analog/, and the logic is SystemVerilog in rtl/, co-simulated in ngspice through d_cosim and Verilator.

| Block        | Function |
|--------------|----------|
| tdc_bias     | 10 uA reference into an NMOS diode, low-voltage cascode bias generators, and single-stage buffers that drive vbn, vcn, vcd (the down twins' gate drivers) and vcp |
| tdc_sources  | mirror devices of I_up (PMOS mirror fed by 8 NMOS units), I_dn (8 units) and I_st (1 unit), 2.34 uA a unit |
| tdc_switches | twin steering cascodes for the down and up sources, made make-before-break on both edges with a fixed skew by kit cells, and their gate drivers, a fixed stretch cascode steered at its drain by two transmission gates, precharge switches, cst copies of the cf devices |
| tdc_caps     | cap_cmim units of 250 fF, Cf 2 and Cst 8, in a ring of dummies |
| tdc_comp     | NMOS preamplifier with output offset storage, latch on the falling clock edge |
| tdc_vbuf     | poly divider to 0.70 VDDA and a two-stage Miller OTA driving Vchg |
| tdc_core     | sources, switches, caps and comparator, drawn by layout/tdc_core.py |
| tdc          | the whole converter with input buffers and the logic |
| tdc_logic    | splitter, sequencer, counters, code combination and discard |
| tdc_model    | real-number model of the stretcher core, with the core's window enables, clock and cmp as its ports (model/) |

### 1.1 Real-number model

The model stands in for tdc_core beside the unchanged logic. Each window's charge is its slope times its fine time, the front and back slopes taken apart, plus the deviation from the plane through the separate windows, v_cf = v0 - a tf + b tb + dev(tf, tb). The deviation comes from one table over tf and tb for each of three kinds: windows apart, a stop inside the front window's padding, and a stop inside the front fine time. Each table holds only cases that a conversion can make, and is interpolated on triangles that keep to them. The model reads the fine times and the kind from the logic's edges: each fine time runs from its window's opening to the last rising edge before it closes. Cst runs down at the ramp slope from its start level, and the preamplifier decides when cst, delayed by its lag, falls below cf plus its offset, both taken against the cf voltage. The latch takes that decision at each falling edge with a fresh draw of seeded Gaussian noise, sized from the noise deck's estimate. A stop closer than the window-ending flop's setup band before its edge is taken one period late by the real flop, which leaves cf (b - a) T higher for the same count, and the model adds that.

The model bench (`model`, a command bench) runs five decks at its corner through signoff's header and netlist, on the extracted core: the window deck (27 cases, the tables and the plane), the stretch deck (the transistors' stretch factors of the front and back fine times, and the Cst ramp), the comparator deck (delay and offset at 0.456, 0.6 and 0.756 V), the noise deck and the flop deck (setup band of sg13g2_dfrbp_1). It writes model.params into its run folder and runs tdc_logic against the model in Verilator:

| Run | Stimulus | Figures |
|-----|----------|---------|
| code density, random start | intervals from 4 ns to 1 us on a grid of 1/48 to 1/64 LSB, start phases from a golden-ratio sequence, noise on | dnl_lsb, inl_lsb |
| code density, tied start | the same grid, start 1 ns after a rising edge | dnl_tied_lsb, inl_tied_lsb |
| conversion error | every whole LSB from 4.125 ns to 1 us in both start modes, noise off, after the offset at 4.125 ns | error_lsb, offset_lsb |
| stretch cases | the stretch deck's five conversions | sf and sf_error_pct against the deck's, front fine time then back |

The grid is chosen so that one code's width carries at most 0.05 LSB rms of counting noise, from the grid's quantisation of its two ends and the noise's random codes near them, and the bench prints that figure (counting_noise_lsb). The DNL is each code's hits over the mean less one, over the codes eight or more inside the range that the sweep covers. The INL is taken at each code's centre against the end-point line, the line through the first and last transitions of those codes. The window deck also gives the window gain (b / a - 1) and every case's deviation from the plane, judged by the window rows.

The logic bench (`logic`) checks tdc_logic against the model with its design values (model/nominal.params) over directed intervals at every period edge and one LSB either side, one half and one eighth of an LSB below the period at 16 start phases, 60, 1,000 and 1,008 ns, a missing stop, a start while busy, a stop without a start and cal while idle and while converting, and 10,000 fixed-seed random intervals up to 1.05 us. The reset test (`reset`, Icarus) starts from unknown flops and fails on any unknown output after reset is released at power-up, during a conversion and during a calibration. The flow (`flow`) runs OpenROAD-flow-scripts on tdc_logic at 4 ns with the slow and fast corners and a 5 % derate.

## 2 Building and testing

The project needs the IHP SG13G2 PDK in $PDK_ROOT, ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with NumPy and pytest, and the `signoff` command, which judges every figure against the specification's locked limits. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every row still failing stands in signoff/pending with its reason.

The commands are listed below.

| Command | Action |
|---------|--------|
| `make check` | the test command: logic library, logic and loop-gain tests, `signoff run` on every configuration (side by side, each into build/check), the stretch factors' bands under mismatch from signoff's sample logs, then the pending list |
| `make test` | logic library for d_cosim, the model's Verilator build, Icarus test of tdc_logic, pytest |
| `make model` | tdc_logic with the real-number model in Verilator (build/model/tdc_model_bench), which the model bench runs |
| `make sim-model CORNER=tt` | the model bench at one corner |
| `make -C rtl bench` | the logic bench against the model with its design values |
| `make -C rtl reset` | the Icarus reset test |
| `sh flow/run.sh` | the OpenROAD flow of tdc_logic and its four figures |
| `make extracted` | the drawn core's GDS, Magic's netlist of it through `signoff extract`, and that netlist with its parallel fingers merged, which the benches simulate |
| `make sim-main CORNER=tt` | one bench at one corner through `signoff sim` (any bench name after `sim-`) |
| `make ledger` | capacitor ledger of cf and cst at the three corners, outside CI |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI |
| `.ci/run` | what CI runs: tools, Python packages, `make clean` and `make check` |

## 3 Results

The figures below come from the `.ci/run` of commit 99e9e6c on a clean clone with an empty HOME (values.csv of `signoff run signoff/tdc.toml`, and the model bench's own log for the figures that no row judges), with the drawn core extracted (capacitance only) in every bench that holds it. Its values.csv equals that of the run of 634d789 except in the rows of the stretch bench and of the model bench, which takes its Cst ramp from the stretch deck. tdc_bias and tdc_vbuf are not drawn, so signoff's table reads "on the schematic" for every row. The noise on vbn, which no row judges, comes from a by-hand run of earlier sources (run noise8). The stretch bench sweeps each fine time with the other held (front 4.5, 6 and 7.5 ns at a back fine time of 2 ns, back 0.5, 2 and 3.5 ns at a front fine time of 6 ns) and prints both factors under one figure. signoff's 3-sigma statistic takes one value a sample, so it gives the mismatch row no value (signoff/pending, stretch_mismatch_statistic). `make check` then runs bench/stretch_spread.py, which prints each factor's mean plus and minus three sample standard deviations over signoff's 20 sample logs; the bands below are that script's, run on the same run's logs. Figures of the model are marked "model"; the window figures come from the model bench's window deck on transistors.

The benches simulate Magic's netlist of the core with its parallel fingers merged (layout/merge_fingers.py, run by `make extracted`): fingers on the same four nets with the same width and length become one device with m, and dummies with every terminal on one net are dropped. A finger that Magic gives no source area (as=0) takes the junctions that the kit's MOS subcircuit would compute for it, so the merged netlist is the same circuit as Magic's netlist as the kit reads it (signoff/pending, pex_zero_source_area). The merge halves each run; PSP's own finger count is not used, because it gave two 2 um fingers 13 % less gate capacitance than the same fingers as two devices.

| Row | Limit | tt | ss_cold | ff_hot |
|-----|-------|----|---------|--------|
| conversion error (LSB), main | ±1 typical, ±2 | -2 to -1 | -1 to 0 | -1 to 0 |
| offset (LSB), main | reported | 0 | 0 | 0 |
| discard, main | 1 | 1 | 1 | 1 |
| ready time (ns), main, worst of its eight conversions | ≤ 440 | 372.5 | 279.5 | 376.4 |
| analog power (mW), main | ≤ 0.5 at tt | 0.330 | | |
| stretch factor of the front fine time, stretch | 31.68 to 32.32 | 31.377 | 31.464 | 31.309 |
| stretch factor of the back fine time, stretch | 31.68 to 32.32 | 32.921 | 32.833 | 33.005 |
| model DNL, random start (LSB), model | ±0.5 | -0.19 to +0.21 | -0.17 to +0.19 | -0.17 to +0.17 |
| model INL, random start (LSB), model | ±1 | -0.07 to +0.60 | -0.04 to +0.49 | -0.06 to +0.66 |
| model DNL, start tied to the clock (LSB), model | printed | -0.33 to +0.77 | -0.48 to +0.85 | -0.20 to +0.64 |
| model INL, start tied to the clock (LSB), model | printed | -0.55 to +1.21 | -0.46 to +1.22 | -0.61 to +1.14 |
| model conversion error over the range (LSB), model | ±1 at tt, ±2 (own rows) | -2 to 0 | -2 to 0 | -3 to 0 |
| model stretch factor, front / back fine time, model | 31.68 to 32.32 (own row) | 31.123 / 32.507 | 31.163 / 32.451 | 30.974 / 32.669 |
| model against transistor stretch factor (%), front / back, model | ±1 | -0.81 / -1.26 | -0.95 / -1.16 | -1.07 / -1.02 |
| counting noise of one code's width (LSB rms), model | ≤ 0.05 | 0.049 | 0.046 | 0.047 |
| model noise (LSB rms), from the noise deck | printed | 0.100 | 0.088 | 0.124 |
| window gain (%), model bench | ±0.5 (own row) | +4.40 | +4.07 | +5.57 |
| overlapping windows against the separate-window plane (LSB), model bench | ±0.25 (own row) | -1.44 to +0.01 | -1.27 to +0.08 | -1.59 to +0.02 |
| every window case against that plane (LSB), model bench | ±0.25 (own row) | -1.44 to +0.04 | -1.27 to +0.08 | -1.59 to +0.12 |
| stretch factor change, 112 ns against long precharge, history | ±0.01 (own row) | 0.0092 | 0.0116 | 0.0088 |
| vbn settling after a 1 us ramp of the supplies and reference (us), settle | ≤ 1.5 (own row) | 0.96 | 0.73 | 1.22 |
| reference settling after a 1 us ramp (us), settle | ≤ 1.5 (own row) | 0.64 | 0.45 | 0.89 |
| buffer phase margin (deg), bias, vbn / vcn / vcd / vcp | ≥ 55 | 91.0 / 78.6 / 78.1 / 71.6 | 90.8 / 79.1 / 78.4 / 70.7 | 91.3 / 79.6 / 79.4 / 75.7 |
| precision (LSB, estimate from .noise), noise (stretch row) | ≤ 0.2 | 0.089 | 0.079 | 0.110 |
| precharge buffer phase margin (deg), vbuf, least of four states | ≥ 55 | 70.4 | 74.7 | 65.3 |
| stretch factor under mismatch, 3 sigma of 20, front / back (stretch row, stretch_spread.py) | 31.68 to 32.32 | 31.136 to 31.634 / 32.653 to 33.163 | | |
| up/down mismatch (%), 3 sigma of 30 (stretch row) | ±1 | -0.89 to 0.42 | | |

At ss_cold the 63.625 ns interval starts before the clock edge at the logic, so its residual is small, and 279.5 ns falls short of the longest ready time at that corner.

The logic rows have no corner. The logic bench against the model with its design values checked 11,050 conversions (65,890 checks) with no failure, the longest valid interval being 1,007.875 ns, and its codes lay within -0.71 and +0.75 LSB of the expected code. The Icarus reset test passed 7,824 checks with no unknown output. The OpenROAD flow closed tdc_logic at a 4.0 ns clock with +0.102 ns of setup slack and +0.059 ns of hold slack over the slow and fast corners with a 5 % derate, and routed it with no violation. The planted faults: the quarter Miller capacitor fails the precharge buffer's phase margin and the dropped borrowed period fails the logic bench (its stored offset reads 32 high). The down source of seven units moves the model's DNL to +0.90 LSB at tt and +0.71 at ss_cold (run of 634d789) and to +1.03 at ff_hot (run flt_ff_hot by hand), where the stretch deck stopped on the old bench's 0.5 ns residual and now runs. In the ideal model a down current of 7/8 gives a stretch factor of 28 but no missing code: the count then carries an offset of (1 - 7/8) Tff, which a start at a random phase spreads evenly over the codes (tests/test_model.py). On the extracted core the fault's DNL comes through the windows' measured charge, whose gain rises to 18 %.

Because code 32 is discarded, some intervals just longer than a period are discarded as well. The model with each corner's parameters from the model bench was run by hand with its noise on over intervals from 3.5 to 4.5 ns in steps of 1/128 ns at 64 start phases (runs near_tt, near_ss_cold and near_ff_hot). No interval shorter than a period gave a code. Every interval up to 4.008 ns (tt), 4.031 ns (ss_cold) and 4.031 ns (ff_hot) was discarded at every start phase, and some up to 4.063, 4.086 and 4.125 ns. A stop inside the window-ending flop's setup band is taken a period late and reads about 1.4 LSB low, and with such a stop intervals up to 4.219, 4.227 and 4.281 ns were discarded. The offset interval of one period plus one LSB (4.125 ns) therefore gives no code at a few start phases, which the model bench allows for when it takes its offset.

The model's conversion error follows the windows' charge. A single conversion keeps the split error of the 4.4 % window gain, and the calibration, whose stop falls inside the front fine time, leaves cf 0.79 LSB low at tt. A random start averages both away, so the specification's DNL and INL hold with margin, while a start tied to the clock shows the INL sawtooth of about 1.2 LSB.

The windows are padded in the logic by half a period, the up steering cascode has four fingers with a bias that gives it room near cf = vchg, and the twins are make-before-break on both edges with a fixed skew (doc/failures/window_charge_up_cascode.md). The window deck's 15 cases with separate windows lie within -0.10 and +0.12 LSB of their plane at the three corners. What remains is the window gain and the overlapping windows, as the calibration, the offset conversion and every interval below two periods make them (doc/failures/window_charge_overlap.md). That is why the main bench's conversion error reads -2 to -1 at tt, which misses the specification's ±1 at the typical corner. Those rows, the history row at ss_cold and the crossings' misses (doc/crossings.md) stand in signoff/pending with their figures and attempts.

The stretch factor is missed. The front fine time's factor reads 31.377, 31.464 and 31.309 and the back fine time's 32.921, 32.833 and 33.005 at tt, ss_cold and ff_hot, 4.4 to 5.4 % apart, against 31.68 to 32.32 for each, so no centring can bring both into the band. The cause is the window gain: on the extracted core at tt, idn (369 fF) follows cf at about 0.06 V/V while a front window is open and iup (149 fF) at about 0.02 V/V while a back window is open, so the front window sees Cf about 4 % larger. Longer down and stretch cascodes and the cst copies moved off idn brought the two factors to 3.8 % apart at tt and were not kept (doc/failures/stretch_factor_front_back.md). Taken apart, the model's factors read 0.8 to 1.3 % below the transistors', against the agreement row's ±1 %. The Cst ramp slows from 1.030 to 1.013 mV/ns between 40 and 170 ns after its start (run rp_tt by hand), which the model's straight ramp through 40 and 160 ns leaves out, and the window deck's slopes lie below those that the stretch deck's decisions imply by the rest. The stretch factor, the model's stretch factor and the agreement stand in signoff/pending.

The idle supply power of each block at tt, from the bias bench's operating point with the extracted core (run bias8_tt by hand), is given in the table below. The main bench's 0.330 mW is the average over its eight conversions and includes the 12 uW of the reference current and the switching of the core's window drivers and comparator latch.

| Block | Idle power at tt (uW) |
|-------|-----------------------|
| bias generators (with the tail bias branch) | 13.6 |
| vbn buffer | 69.2 |
| vcn buffer | 14.9 |
| vcd buffer | 14.9 |
| vcp buffer | 28.2 |
| precharge buffer (tdc_vbuf) | 76.8 |
| stretcher core (comparator and idle sources) | 64.9 |

The four line buffers take 128 uW together at tt, within the plan's 150 uW. The logic waits 384 periods (1.54 us) after reset before it calibrates, 24 % more than the slowest vbn settling after a 1 us supply ramp measured at the locked corners and crossings (1.24 us at ff_hot_low), and no less than the 1.5 us that the settle row allows. After a faster ramp vbn settles later, and at ff_hot it is still settling when the calibration starts. Reset must be held low until the supplies and the 10 uA reference are both final, because a calibration on an unsettled bias stores a wrong offset. The main bench ramps the supplies and the reference together over 1 us and releases reset when they reach their final values.

The `.ci/run` of commit 99e9e6c on a clean clone with an empty HOME finished in 40 minutes 29 seconds of wall time on 8 cores and 229.4 CPU-minutes (user and system time of the run and all its simulations, from bash's `time`), with the two configurations side by side. That is over the plan's 40 minutes and 200 CPU-minutes (signoff/pending, ci_runtime). The spec stage of signoff/tdc.toml took 1,504 s and its faults stage 888 s, most of it the down-source fault's three model-bench runs. The last lines were SIGNOFF OPEN for signoff/tdc.toml and for signoff/tdc_core.toml, with every failing item on the pending list. In signoff/tdc_core.toml the drawn core passes DRC and LVS and the planted open Cst unit is caught, while both stretch factors miss. The run of 634d789 before the stretch bench's two sweeps exited 0 in 49 minutes 8 seconds and 283.9 CPU-minutes, with the down-source fault's ff_hot stretch deck stopping on its 0.5 ns residual. The datasheet and the two-channel version are not built yet. Every open item is listed in signoff/pending.

## 4 Files

| Folder | Contents |
|--------|----------|
| analog | one SPICE subcircuit per block |
| rtl | logic, and the Makefile of its d_cosim library, logic bench and reset test |
| model | real-number model of the stretcher, its Verilator harness and the design values for the logic bench |
| flow | OpenROAD flow configuration, constraints, run script and report reader |
| layout | klayout.db script that draws tdc_core, and the merge of its extracted fingers |
| bench | ngspice benches and decks, the model bench, the loop-gain post-processing, the error split and the stretch factors' bands under mismatch |
| signoff | sign-off configurations, locked limits, pending list, crossings configuration |
| tests | logic unit test, logic bench and reset test, tests of the model and of the model-bench, flow, loop-gain, error-split, stretch-band and finger-merge scripts with their cases, planted faults |
| doc | review table, capacitor ledger, error split, crossings, notes on design failures, layout picture |
