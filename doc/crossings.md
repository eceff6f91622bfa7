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

The table below holds the figures of one run of the command of `make crossings` on 23 December 2026 from 08:34 to 08:45 UTC, with `-j 5` in place of `-j 2`, on the sources of the commit that lists the drawn core in signoff/tdc.toml, before that commit. The crossings configuration lists the core with its layout, as signoff/tdc.toml does, so the stretch and vbuf benches simulate the extracted core (276 extracted devices in each run's netlist); the noise, updown and comp benches hold parts of the core and stay schematic. The phase margin is the least of the four that the vbuf bench prints at each corner. The run exited non-zero, because the stretch factor and the up/down mismatch missed.

| Figure                          | ss_hot | ff_cold | ff_hot_low | tt_bcs | ss_cold_bcs | ff_hot_wcs | Limit          | Result |
|---------------------------------|--------|---------|------------|--------|-------------|------------|----------------|--------|
| stretch factor                  | 31.618 | 32.083  | 31.975     | 32.085 | 31.596      | 31.601     | 31.68 to 32.32 | missed at 3 |
| Tff shift (LSB)                 | -2.17  | -1.10   | -2.23      | -1.52  | -1.54       | -2.13      | printed        |        |
| phase margin (deg)              | 76.9   | 63.2    | 66.6       | 65.6   | 67.5        | 72.4       | at least 55    | met    |
| precision (LSB, estimate)       | 0.096  | 0.061   | 0.101      | 0.081  | 0.071       | 0.084      | 0.2, printed   | met    |
| up/down mismatch (%)            | -0.51  | -0.14   | -0.36      | -0.37  | -1.32       | -0.11      | ±1, printed    | missed at 1 |
| comparator delay, 0.456 V (ns)  | 0.95   | 0.73    | 0.61       | 0.66   | 0.74        | 1.05       | printed        |        |
| comparator delay, 0.6 V (ns)    | 0.95   | 0.72    | 0.60       | 0.66   | 0.72        | 1.05       | printed        |        |
| comparator delay, 0.756 V (ns)  | 0.93   | 0.72    | 0.62       | 0.66   | 0.72        | 1.03       | printed        |        |
| comparator offset, 0.456 V (mV) | 0.001  | 0.002   | 0.003      | 0.001  | 0.000       | 0.004      | printed        |        |
| comparator offset, 0.6 V (mV)   | 0.002  | 0.001   | 0.003      | 0.000  | 0.000       | 0.022      | printed        |        |
| comparator offset, 0.756 V (mV) | 0.006  | 0.008   | 0.005      | 0.002  | 0.001       | 0.055      | printed        |        |

The previous run (22 December, sources of 6775867, schematic core, stretch bench with a 250 ns window) gave a stretch factor of 31.678, 32.068, 31.719, 31.920, 31.046 and 31.426 at these corners, comparator delays of 2.4 to 4.3 ns (the comparator has changed since), and the same up/down mismatch.

## 4 Misses

The stretch factor misses at ss_hot (31.618), ss_cold_bcs (31.596) and ff_hot_wcs (31.601), each by about 0.07. At the last two the MOS corner is set against the opposite capacitor corner, so the MIM units move one way and the mirror-drain loss under the steering cascodes, which the stretch node's junction copies balance, moves the other (doc/capacitor_ledger.rst). ss_hot differs from the locked ss_cold corner (31.91) only in its temperature, 85 C against -20 C; its cause was not looked into. The balance was set at the three locked corners only. These cases are not mended and stand in the pending list.

The up/down mismatch without a mismatch draw is -1.32 % at ss_cold_bcs. There the low rhigh of the bcs corner shrinks the cascode-bias drops of tdc_bias, so the mirror devices under the cascodes are closest to triode. Lengthening those resistors by a quarter, for the res_bcs corner of ff_hot, brought the earlier -4.25 % here down to this figure, but a bias that does not rest on rhigh alone is needed to close it.

An earlier run, while the core was being redesigned (before the resistors were lengthened and the comparator's storage switches became transmission gates), missed the stretch factor at four crossings and the up/down mismatch at three.
