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
stretch path on (the cascode's drain joined to cst by its transmission
gate). The ledger bench (bench/ledger.sp) drives each node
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

The table below is from the ledger bench (`signoff sim signoff/tdc.toml
ledger --samples 0`, the command of `make ledger`, run at tt and then at
ss_cold and ff_hot) on the schematic of the commit that steers the stretch
source at its cascode drain, with the cap corners of the limits file
(cap_wcs at ss_cold, cap_bcs at ff_hot). Values are in fF.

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
     - 5.21
     - 5.46
     - 5.22
   * - cf: total, real blocks
     - 514.36
     - 564.35
     - 464.66
   * - cf: down window, mirror-drain loss
     - 10.53
     - -2.33
     - 9.71
   * - cf: up window, mirror-drain loss
     - 14.19
     - 29.09
     - 16.11
   * - cst: 8 MIM units
     - 2000.87
     - 2198.94
     - 1802.81
   * - cst: stretch path, on (cascode drain, its two gates, held-off copy)
     - 17.26
     - 14.57
     - 18.04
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
     - 5.21
     - 5.46
     - 5.22
   * - cst: stretch-node loss
     - 46.34
     - 48.73
     - 41.62
   * - cst: total, real blocks
     - 2104.73
     - 2303.59
     - 1901.96
   * - untracked: cst parasitics less four times cf's with the mean window loss
     - -2.15
     - -7.32
     - -8.31

The total of the real blocks on cf equals the sum of its elements at every
corner, so no element is missing. On cst the difference is the stretch-node
loss. The untracked part stays within 6 fF at tt (-2.15) and misses by 1.3
and 2.3 fF at ss_cold and ff_hot. The stretch path's gates, which join cst
only during the ramp, replaced the 14 fF MIM make-up. The extracted wiring of
the drawn core adds about 55 fF to cf and 173 fF to cst, with 32 fF more on
the stretch cascode's drain during the ramp, and far more to the mirror
drains, which this schematic ledger does not hold (doc/failures). The up
window's loss is the least certain line, because the up cascode runs nearest
the edge of saturation at the top of the cf range, and the comparator's
delay change over the cf range (the comp bench) enters the stretch factor
but not this table. The stretch bench is the figure that the limits judge.
