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

The table below holds the figures of the run of `make crossings` on 22 December 2026 from 20:29 to 20:45 UTC, on the sources of commit 6775867 (the core without estimated wire loads, since it is drawn). The phase margin is the least of the four that the vbuf bench prints at each corner. The run exited non-zero, because the stretch factor missed its limit.

| Figure                          | ss_hot | ff_cold | ff_hot_low | tt_bcs | ss_cold_bcs | ff_hot_wcs | Limit          | Result |
|---------------------------------|--------|---------|------------|--------|-------------|------------|----------------|--------|
| stretch factor                  | 31.678 | 32.068  | 31.719     | 31.920 | 31.046      | 31.426     | 31.68 to 32.32 | missed at 3 |
| Tff shift (LSB)                 | -1.12  | -0.44   | -1.59      | -0.71  | -1.49       | -1.02      | printed        |        |
| phase margin (deg)              | 78.1   | 63.8    | 67.8       | 66.6   | 68.6        | 73.3       | at least 55    | met    |
| precision (LSB, estimate)       | 0.094  | 0.062   | 0.096      | 0.081  | 0.075       | 0.082      | 0.2, printed   | met    |
| up/down mismatch (%)            | -0.51  | -0.14   | -0.36      | -0.37  | -1.32       | -0.11      | ±1, printed    | missed at 1 |
| comparator delay, 0.456 V (ns)  | 4.09   | 2.91    | 2.38       | 2.65   | 2.99        | 4.20       | printed        |        |
| comparator delay, 0.6 V (ns)    | 4.23   | 2.90    | 2.37       | 2.64   | 3.02        | 4.31       | printed        |        |
| comparator delay, 0.756 V (ns)  | 4.04   | 2.86    | 2.35       | 2.62   | 2.94        | 4.26       | printed        |        |
| comparator offset, 0.456 V (mV) | -0.57  | -0.07   | -0.02      | -0.04  | -0.17       | -0.50      | printed        |        |
| comparator offset, 0.6 V (mV)   | -0.38  | -0.06   | -0.01      | -0.04  | -0.11       | -0.41      | printed        |        |
| comparator offset, 0.756 V (mV) | -0.12  | -0.04   | -0.00      | -0.02  | -0.04       | -0.23      | printed        |        |

## 4 Misses

The stretch factor misses at ss_hot (31.678, by 0.002), ss_cold_bcs (31.05) and ff_hot_wcs (31.43). At both of the last two the MOS corner is set against the opposite capacitor corner, so the MIM units move one way and the mirror-drain loss under the steering cascodes, which the stretch node's junction copies balance, moves the other (doc/capacitor_ledger.rst). The balance was set at the three locked corners only. These cases are not mended and stand in the pending list.

The up/down mismatch without a mismatch draw is -1.32 % at ss_cold_bcs. There the low rhigh of the bcs corner shrinks the cascode-bias drops of tdc_bias, so the mirror devices under the cascodes are closest to triode. Lengthening those resistors by a quarter, for the res_bcs corner of ff_hot, brought the earlier -4.25 % here down to this figure, but a bias that does not rest on rhigh alone is needed to close it.

An earlier run, while the core was being redesigned (before the resistors were lengthened and the comparator's storage switches became transmission gates), missed the stretch factor at four crossings and the up/down mismatch at three.
