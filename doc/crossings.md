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

| Bench   | Block                               | Row                                        | Limit            |
|---------|-------------------------------------|--------------------------------------------|------------------|
| settle  | tdc_bias with its loads             | vbn and reference settling after a 1 us ramp of the supplies and reference | at most 1.5 us   |
| bias    | tdc_bias with its loads             | phase margin of each line buffer           | at least 55 deg  |
| stretch | tdc_core with tdc_bias and tdc_vbuf | stretch factor of the front and of the back fine time | 31.68 to 32.32 |
| history | tdc_core with tdc_bias and tdc_vbuf | stretch factor change, 112 ns against long precharge | ±0.01  |
| window  | tdc_core with tdc_bias and tdc_vbuf | window charge, deviation from the plane     | ±0.25 LSB (own row) |
| vbuf    | tdc_vbuf                            | precharge buffer phase margin              | at least 55 deg  |
| noise   | tdc_comp                            | precision, estimate from .noise            | printed, 0.2 LSB |
| updown  | tdc_bias and tdc_sources            | up/down mismatch, no mismatch draw         | printed, ±1 %    |
| comp    | tdc_comp                            | delay and offset at 0.456, 0.6 and 0.756 V | printed          |

The command is `make crossings`, which runs

    signoff sim signoff/crossings/crossings.toml settle bias stretch history \
        window vbuf noise updown comp --samples 0 -j 2 --out build/crossings

and prints build/crossings/spec/table.md. It exits non-zero when a binding row is missed.

## 3 Results

The table below holds the figures of one run of the command of `make crossings` on 24 December 2026 from 02:41 to 03:18 UTC, with `-j 3` in place of `-j 2`, on the sources of commit b3195a3 (windows padded in the logic, the up cascode of four fingers with its bias, the twins' skew logic). The window bench then had 32 cases; the two cases with the stop inside the front window's padding came in the next commit and were not run at the crossings. The crossings configuration lists the core as signoff/tdc.toml does, so the settle, bias, stretch, history, window and vbuf benches simulate the extracted core with its parallel fingers merged; the noise, updown and comp benches hold parts of the core and stay schematic. The phase margins of vbuf and of the bias are the least at each corner. The run exited non-zero, because the stretch factor, the window charge, the precharge history and the up/down mismatch missed.

| Figure | ss_hot | ff_cold | ff_hot_low | tt_bcs | ss_cold_bcs | ff_hot_wcs | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| vbn settling after a 1 us ramp of the supplies and reference (us) | 1.201 | 0.793 | 1.238 | 0.963 | 0.785 | 1.211 | at most 1.5 | met |
| reference settling after a 1 us ramp (us) | 0.846 | 0.518 | 0.882 | 0.646 | 0.430 | 0.881 | at most 1.5 | met |
| vbn buffer phase margin (deg) | 91.08 | 90.94 | 91.35 | 91.01 | 91.14 | 91.30 | at least 55 | met |
| vcn buffer phase margin (deg) | 82.74 | 76.72 | 79.82 | 78.74 | 78.76 | 79.51 | at least 55 | met |
| vcd buffer phase margin (deg) | 82.13 | 76.49 | 79.47 | 78.47 | 78.29 | 79.08 | at least 55 | met |
| vcp buffer phase margin (deg) | 74.50 | 71.08 | 76.53 | 73.97 | 72.51 | 72.29 | at least 55 | met |
| stretch factor | 31.674 | 31.971 | 31.770 | 31.866 | 31.160 | 31.732 | 31.68 to 32.32 | missed at 2 |
| Tff shift (LSB) | -1.414 | -1.020 | -1.654 | -1.248 | -2.732 | -1.389 | printed |  |
| window charge, deviation (LSB) | -1.04 to 0.49 | -0.91 to 0.34 | -1.54 to 0.47 | -1.17 to 0.32 | -1.97 to 0.51 | -0.96 to 0.53 | ±0.25 | missed at 6 |
| stretch factor change, history | 0.0105 | 0.0100 | 0.0059 | 0.0088 | 0.0093 | 0.0078 | ±0.01 | missed at 1 |
| precharge buffer phase margin (deg) | 76.6 | 63.14 | 66.42 | 65.5 | 67.26 | 72.82 | at least 55 | met |
| precision (LSB, estimate) | 0.105 | 0.077 | 0.110 | 0.092 | 0.082 | 0.100 | 0.2, printed | met |
| noise on vbn (uV) | 18.1 | 15.3 | 17.7 | 16.8 | 18.3 | 17.8 | printed |  |
| up/down mismatch (%) | -0.46 | -0.14 | -0.34 | -0.38 | -1.54 | -0.10 | ±1, printed | missed at 1 |
| comparator delay, 0.6 V (ns) | 0.95 | 0.72 | 0.60 | 0.66 | 0.72 | 1.05 | printed |  |
| comparator offset, 0.756 V (mV) | 0.007 | 0.008 | 0.005 | 0.002 | 0.002 | 0.056 | printed |  |

The stretch bench of that run fitted one line through five conversions in which both fine times changed, and printed the Tff shift between two conversions of equal residual. It now sweeps each fine time with the other held and prints the front and the back factor, which the row judges each (doc/failures/stretch_factor_front_back.md). That bench alone was run at the crossings on 25 December 2026 (`signoff sim signoff/crossings/crossings.toml stretch --samples 0 -j 5`, run cross by hand, on the design of the table above with no circuit changed since), and both factors miss at every crossing:

| Factor | ss_hot | ff_cold | ff_hot_low | tt_bcs | ss_cold_bcs | ff_hot_wcs | Limit |
|---|---|---|---|---|---|---|---|
| front fine time | 31.166 | 31.468 | 30.813 | 31.133 | 29.754 | 31.288 | 31.68 to 32.32 |
| back fine time | 33.030 | 32.751 | 33.141 | 32.951 | 33.514 | 33.046 | 31.68 to 32.32 |

The other benches of the command have not been run with this stretch bench.

The previous run (23 December, 22:53 to 23:01 UTC, commit a5a44a0, before the window work) gave a stretch factor of 31.503, 32.156, 32.125, 32.190, 31.652 and 31.363 at these corners and a history figure of 0.004 to 0.019.

## 4 Misses

The stretch factor misses at ss_hot (31.674) and ss_cold_bcs (31.160). Over the nine corners it now spans 31.16 to 32.02, or 31.67 to 32.02 without ss_cold_bcs, against 31.36 to 32.26 before. Most of the old spread was the up cascode in its knee near cf = vchg, where iup followed cf by 0.05 to 0.3 V/V depending on the corner and carried part of each window into the stretch (doc/failures/window_charge_up_cascode.md); with that mended the locked corners read 31.89 to 32.02. ss_cold_bcs is the corner where the rhigh drops of the cascode biases are smallest, and the 120 um of rhigh that now sets the up mirror's drain leaves it there at the edge of saturation: the window bench reads an up/down slope difference of 10.7 % and the updown bench -1.54 %. A bias of the up mirror's drain that follows the mirror's own saturation voltage, rather than a resistor, is the cure to try. The centre was not moved: the mean of the nine corners is 31.78, and 31.86 without ss_cold_bcs, so centring would wait for that corner's bias.

The window charge misses at every crossing, as at the locked corners, by the cases whose back window opens inside the front window (doc/failures/window_charge_overlap.md), and at ss_cold_bcs by the up mirror's bias as well.

The stretch factor's change with the precharge time misses at ss_hot (0.0105), as it does at ss_cold (doc/failures/stretch_precharge_history.md).

The up/down mismatch without a mismatch draw misses at ss_cold_bcs (-1.54 %), where the rhigh drops of the cascode biases are smallest.

These cases are not mended and stand in the pending list.
