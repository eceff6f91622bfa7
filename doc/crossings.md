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
| settle  | tdc_bias with its loads             | vbn and reference settling after power-up  | at most 1.5 us   |
| bias    | tdc_bias with its loads             | phase margin of each line buffer           | at least 55 deg  |
| stretch | tdc_core with tdc_bias and tdc_vbuf | stretch factor                             | 31.68 to 32.32   |
| stretch | tdc_core with tdc_bias and tdc_vbuf | Tff shift at equal residual                | printed          |
| history | tdc_core with tdc_bias and tdc_vbuf | stretch factor change, 112 ns against long precharge | ±0.01  |
| vbuf    | tdc_vbuf                            | precharge buffer phase margin              | at least 55 deg  |
| noise   | tdc_comp                            | precision, estimate from .noise            | printed, 0.2 LSB |
| updown  | tdc_bias and tdc_sources            | up/down mismatch, no mismatch draw         | printed, ±1 %    |
| comp    | tdc_comp                            | delay and offset at 0.456, 0.6 and 0.756 V | printed          |

The command is `make crossings`, which runs

    signoff sim signoff/crossings/crossings.toml settle bias stretch history \
        vbuf noise updown comp --samples 0 -j 2 --out build/crossings

and prints build/crossings/spec/table.md. It exits non-zero when a binding row is missed.

## 3 Results

The table below holds the figures of one run of the command of `make crossings` on 23 December 2026 from 22:53 to 23:01 UTC, with `-j 6` in place of `-j 2`, on the sources of commit a5a44a0. The crossings configuration lists the core as signoff/tdc.toml does, so the settle, bias, stretch, history and vbuf benches simulate the extracted core with its parallel fingers merged; the noise, updown and comp benches hold parts of the core and stay schematic. The phase margins of vbuf and of the bias are the least at each corner. The run exited non-zero, because the stretch factor, the precharge history and the up/down mismatch missed.

| Figure | ss_hot | ff_cold | ff_hot_low | tt_bcs | ss_cold_bcs | ff_hot_wcs | Limit | Result |
|---|---|---|---|---|---|---|---|---|
| vbn settling (us) | 1.204 | 0.793 | 1.238 | 0.963 | 0.786 | 1.214 | at most 1.5 | met |
| reference settling (us) | 0.853 | 0.518 | 0.883 | 0.647 | 0.431 | 0.887 | at most 1.5 | met |
| vbn buffer phase margin (deg) | 91.09 | 90.94 | 91.35 | 91.01 | 91.14 | 91.31 | at least 55 | met |
| vcn buffer phase margin (deg) | 82.76 | 76.72 | 79.84 | 78.74 | 78.77 | 79.61 | at least 55 | met |
| vcd buffer phase margin (deg) | 82.15 | 76.5 | 79.48 | 78.47 | 78.3 | 79.19 | at least 55 | met |
| vcp buffer phase margin (deg) | 76.25 | 68.5 | 75.07 | 71.63 | 70.26 | 72.26 | at least 55 | met |
| stretch factor | 31.503 | 32.156 | 32.125 | 32.190 | 31.652 | 31.363 | 31.68 to 32.32 | missed at 3 |
| Tff shift (LSB) | -2.219 | -1.133 | -2.113 | -1.463 | -1.571 | -2.268 | printed |  |
| stretch factor change, history | 0.0066 | 0.0111 | 0.0185 | 0.0117 | 0.0042 | 0.0059 | ±0.01 | missed at 3 |
| precharge buffer phase margin (deg) | 76.74 | 63.19 | 66.58 | 65.59 | 67.39 | 72.89 | at least 55 | met |
| precision (LSB, estimate) | 0.104 | 0.077 | 0.109 | 0.091 | 0.082 | 0.099 | 0.2, printed | met |
| noise on vbn (uV) | 18.0 | 15.3 | 17.7 | 16.8 | 18.3 | 17.7 | printed |  |
| up/down mismatch (%) | -0.48 | -0.14 | -0.32 | -0.35 | -1.49 | -0.11 | ±1, printed | missed at 1 |
| comparator delay, 0.6 V (ns) | 0.95 | 0.72 | 0.60 | 0.66 | 0.72 | 1.05 | printed |  |
| comparator offset, 0.756 V (mV) | 0.007 | 0.008 | 0.005 | 0.002 | 0.002 | 0.056 | printed |  |

The idle supply power of the bias at these corners, from the bias bench, is 113 to 169 uW for the generators and the four buffers together, and the precharge buffer takes 64 to 92 uW.

The previous run (23 December, 17:40 to 17:59 UTC, Magic's netlist of the same core, before the merge) gave the same figures within 0.004 for the stretch factor and 0.008 LSB for the Tff shift, and the same settling, phase margins, precision and mismatch. The precharge history moved from 0.0137 to 0.0185 at ff_hot_low and from 0.0087 to 0.0042 at ss_cold_bcs, and by 0.001 or less elsewhere. The history figure is the difference of two factors, each from two decision times, so a few ps of numerical difference in those times moves it by that much. At tt the two netlists gave the same history figure within 0.00001, and at ss_cold and ff_hot within the 0.001 to which the earlier figures were recorded.

The run before that (23 December, 08:34 to 08:45 UTC, bias without buffers) gave a stretch factor of 31.618, 32.083, 31.975, 32.085, 31.596 and 31.601 at these corners, a precision of 0.061 to 0.101 LSB and an up/down mismatch of -0.11 to -1.32 %.

## 4 Misses

The stretch factor misses at ss_hot (31.503), ss_cold_bcs (31.652) and ff_hot_wcs (31.363). With the bias buffers and the vcd line the spread over the nine corners grew from 0.52 to 0.90 (31.36 to 32.26); ff_hot_wcs differs from the locked ff_hot (32.26) only in its resistor and capacitor corners, and ss_hot from ss_cold (31.80) only in temperature. The cause was not looked into, and the balance was set at the three locked corners only.

The stretch factor's change with the precharge time misses at ff_cold (0.011), ff_hot_low (0.019) and tt_bcs (0.012), as it does at the locked corners (doc/failures/stretch_precharge_history.md).

The up/down mismatch without a mismatch draw misses at ss_cold_bcs (-1.49 %), where the rhigh drops of the cascode biases are smallest.

These cases are not mended and stand in the pending list.
