========================================
Heasly TDC: capacitor ledger of cf and cst
========================================

1. Method
=========

The stretch factor is (C_st / C_f)(I_dn / I_st), with each capacitance taken
as the charge that a node holds between its two end states divided by the
voltage between them. For cf the end states are the release of precharge and
the comparator's decision, with every window shut and the comparator
balanced. For cst they are the start of the ramp and the decision, with the
stretch cascode on. The ledger bench (bench/ledger.sp) drives each node
through a triangle from Vchg down 300 mV and back in that state, and takes
the charge of the down leg less that of the up leg over twice the swing, so
that steady currents cancel. The real blocks give the totals, and a copy of
each element on a node of its own gives the split.

A source whose window is open loses part of its current to its own mirror
drain, because a cascode's source moves by about 4 % of its drain's swing.
The node under the window sees this as capacitance. The ledger measures it
with copies of the sources and switches whose down or up window is open into
a node of their own. On cst the same loss comes from the stretch cascode,
which is a finger of the down cascode, and junction copies on the stretch
node (ist) size it to four times the mean of the down and up losses on cf.

2. Ledger
=========

The table below is from `make ledger` (`signoff sim signoff/tdc.toml ledger
--samples 0`) on the schematic of the commit that adds it (the core without
estimated wire loads, because it is drawn), with the cap
corners of the limits file (cap_wcs at ss_cold, cap_bcs at ff_hot). Values
are in fF.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Element
     - tt
     - ss_cold
     - ff_hot
   * - cf: 2 MIM units
     - 500.22
     - 549.74
     - 450.70
   * - cf: down cascode, off
     - 2.90
     - 2.97
     - 2.83
   * - cf: up cascode, off
     - 3.73
     - 3.81
     - 3.65
   * - cf: precharge switch, off
     - 2.31
     - 2.37
     - 2.26
   * - cf: comparator input, balanced
     - 4.92
     - 4.90
     - 4.92
   * - cf: total, real blocks
     - 514.07
     - 563.79
     - 464.37
   * - cf: down window, mirror-drain loss
     - 9.23
     - 8.56
     - 11.45
   * - cf: up window, mirror-drain loss
     - 16.07
     - 20.34
     - 14.16
   * - cst: 8 MIM units
     - 2000.87
     - 2198.94
     - 1802.81
   * - cst: stretch cascode, on
     - 1.62
     - 1.56
     - 1.89
   * - cst: four precharge switches, off
     - 9.26
     - 9.47
     - 9.05
   * - cst: copies of the down cascode
     - 10.89
     - 11.15
     - 10.64
   * - cst: copies of the up cascode
     - 14.91
     - 15.26
     - 14.58
   * - cst: comparator input, balanced
     - 4.92
     - 4.90
     - 4.92
   * - cst: MIM make-up
     - 13.98
     - 15.33
     - 12.63
   * - cst: stretch-node loss
     - 46.18
     - 46.62
     - 41.67
   * - cst: total, real blocks
     - 2102.62
     - 2303.24
     - 1898.20
   * - untracked: cst parasitics less four times cf's with the mean window loss
     - -4.28
     - -9.72
     - -10.49

The total of the real blocks on cf equals the sum of its elements at every
corner, so no element is missing. On cst the difference is the stretch-node
loss. The untracked part stays within 6 fF at tt and misses by 3.7 and 4.5
fF at ss_cold and ff_hot. The extracted wiring of the drawn core adds about
39 fF to cf and 156 fF to cst and far more to the mirror drains, which this
schematic ledger does not hold (doc/failures). The up window's loss is the least certain line,
because the up cascode runs nearest the edge of saturation at the top of the
cf range, and the comparator's delay change over the cf range (the comp
bench) enters the stretch factor but not this table. The stretch bench is
the figure that the limits judge.
