# Crossed corners

## 1 Corners

The three locked corners move process, supply, temperature and the passives in one direction together. The specification's ranges (1.08 to 1.32 V and -20 to 85 C) also allow the crossings below, at which each block's shortest bench is run once, outside CI. The slow process is taken hot at the low supply, the fast process cold at the high supply and hot at the low supply, and the transistors are set against the opposite resistor and capacitor corners.

| Corner      | MOS | Supply (V) | Temperature (C) | Resistors, capacitors, HBT |
|-------------|-----|------------|-----------------|----------------------------|
| ss_hot      | ss  | 1.08       | 85              | wcs                        |
| ff_cold     | ff  | 1.32       | -20             | bcs                        |
| ff_hot_low  | ff  | 1.08       | 85              | bcs                        |
| tt_bcs      | tt  | 1.20       | 27              | bcs                        |
| ss_cold_bcs | ss  | 1.08       | -20             | bcs                        |
| ff_hot_wcs  | ff  | 1.32       | 85              | wcs                        |

The corners, cells and benches are in signoff/crossings/crossings.toml, a configuration of kind models. It lies below signoff/ so that the CI loop over signoff/*.toml leaves it out, and it carries its own rows with the specification's limits rather than the locked limits file.

## 2 Benches and rows

Each bench below is the shortest one of its block. Rows that the specification makes stretch rows, and records without a limit, are printed and gate nothing.

| Bench   | Block                              | Row                            | Limit            |
|---------|------------------------------------|--------------------------------|------------------|
| stretch | tdc_core with tdc_bias and tdc_vbuf | stretch factor                 | 31.68 to 32.32   |
| stretch | tdc_core with tdc_bias and tdc_vbuf | Tff shift at equal residual    | printed          |
| vbuf    | tdc_vbuf                           | precharge buffer phase margin  | at least 55 deg  |
| noise   | tdc_comp                           | precision, estimate from .noise | printed, 0.2 LSB |
| updown  | tdc_bias and tdc_sources           | up/down mismatch, no mismatch draw | printed, ±1 % |
| comp    | tdc_comp                           | delay and offset at 0.456, 0.6 and 0.756 V | printed |

The command is `make crossings`, which runs

    signoff sim signoff/crossings/crossings.toml stretch vbuf noise updown comp --samples 0 -j 2 --out build/crossings

and prints build/crossings/spec/table.md. It exits non-zero when a binding row is missed.

## 3 Results

The table below holds the figures of one run of `make crossings` on the schematics with estimated wire loads, taken from build/crossings/spec/values.csv. The phase margin is the least of the four that the vbuf bench prints at each corner. The run took 15 minutes on two cores and exited non-zero, because the stretch factor missed its limit.

| Figure                          | ss_hot | ff_cold | ff_hot_low | tt_bcs | ss_cold_bcs | ff_hot_wcs | Limit          | Result |
|---------------------------------|--------|---------|------------|--------|-------------|------------|----------------|--------|
| stretch factor                  | 31.37  | 31.77   | 30.30      | 30.74  | 30.08       | 31.74      | 31.68 to 32.32 | missed at 4 |
| Tff shift (LSB)                 | -1.31  | -0.51   | -3.05      | -2.04  | -1.52       | -0.74      | printed        |        |
| phase margin (deg)              | 77.5   | 63.8    | 67.7       | 66.5   | 67.7        | 72.2       | at least 55    | met    |
| precision (LSB, estimate)       | 0.128  | 0.025   | 0.039      | 0.032  | 0.030       | 0.028      | 0.2, printed   | met    |
| up/down mismatch (%)            | -0.64  | -0.20   | -1.01      | -1.11  | -4.25       | -0.11      | ±1, printed    | missed at 3 |
| comparator delay, 0.456 V (ns)  | 4.84   | 3.11    | 2.53       | 2.84   | 4.26        | 4.71       | printed        |        |
| comparator delay, 0.6 V (ns)    | 5.20   | 3.11    | 2.52       | 2.84   | 5.41        | 4.83       | printed        |        |
| comparator delay, 0.756 V (ns)  | 4.81   | 3.08    | 2.50       | 2.79   | 4.47        | 4.70       | printed        |        |
| comparator offset, 0.456 V (mV) | -1.23  | -0.10   | -0.03      | -0.09  | -2.52       | -0.51      | printed        |        |
| comparator offset, 0.6 V (mV)   | -0.83  | -0.08   | -0.02      | -0.07  | -1.78       | -0.46      | printed        |        |
| comparator offset, 0.756 V (mV) | -0.29  | -0.06   | -0.01      | -0.04  | -0.63       | -0.35      | printed        |        |

## 4 Misses

The stretch factor is below 31.68 at ss_hot, ff_hot_low, tt_bcs and ss_cold_bcs, and the Tff shift reaches 3 LSB at ff_hot_low. The stretcher core was being redesigned when this run was made, so these figures show the state of the schematics at that time.

The up/down mismatch without a mismatch draw is -4.25 % at ss_cold_bcs and just beyond -1 % at tt_bcs and ff_hot_low. All three have the bcs resistor corner, where rhigh is 25 % below typical. The cascode biases of tdc_bias are set by drops across rhigh resistors, so the mirror devices under the cascodes lose drain-source voltage there. An operating point of the updown deck at ss_cold_bcs puts the bottom drains of the down source and of the up feeder at 0.12 and 0.11 V and leaves 0.11 V across the PMOS mirror, where ss_hot has 0.21 to 0.23 V on all three. The up/down row of the specification is a 3-sigma figure over 30 samples, so a nominal error of this size would miss it at these corners.

The comparator's delay moves by 1.16 ns and its offset by 1.90 mV between 0.456 and 0.756 V at ss_cold_bcs, and by 0.39 ns and 0.94 mV at ss_hot, against the 0.25 ns and 0.3 mV that the stretch-factor budget gives the comparator. The likely cause is the offset storage, whose switches conduct least with the slow process at the low supply (doc/failures/comp_storage_switch_ss_cold.md). The comparator delay also follows the rhigh corner of its loads, from 2.8 ns at tt_bcs to 4.7 ns at ff_hot_wcs.

Nothing else was run at these corners. The main bench, the ledger bench and mismatch samples were not run there.
