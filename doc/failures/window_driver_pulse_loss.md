# Drawn core: back window lost in its drivers at ss_cold

With the up path compacted, the extracted core still gave a stretch factor
of 34.51 at ss_cold against 32.39 at tt. The waveforms of the 7.5 ns residual
(Tfb 0.5 ns) showed that guc never left vdda at ss_cold. The 0.5 ns enable
pulse passed a buf_1 into 36 fF of up_en wiring and two inv_1 stages into
20 fF and 14 fF, and at 1.08 V and -20 C it died before it reached the
cascode gate driver. The schematic, without that wiring, still passed it.
Neither the wiring of ist and idn nor a faster preamplifier moved the figure
(34.51, 34.48 and 35.17 in copies of that netlist), and the netlist without
any wiring gave 32.22.

The back window lies anywhere in (0, T], so its drivers must pass short
pulses whole at every corner. The four window inverters of the core are now
sg13g2_inv_4 and the logic drives dn_en and up_en through sg13g2_buf_4, with
the down path kept identical to the up path so that their delays cancel.
The stretch factor on the extracted core became 31.80 (tt), 33.24 (ss_cold)
and 31.65 (ff_hot).
