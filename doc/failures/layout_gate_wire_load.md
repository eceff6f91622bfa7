# Drawn core: wire load on the cascode gates

With shields on every track, the rows of the first floorplan put the gate
drivers and the steering cascodes in different rows, so each cascode gate
line (gdc, gdv, gsc, gsv, guc, guv) carried 40 to 75 fF of wiring against the
2 fF of the schematic estimate. The weak half of each driver then moved the
gate far more slowly, the window charge no longer followed Tff and Tfb, and
the stretch bench on the extracted core gave 34.1 at tt with a Tff shift of
-3.8 LSB. The same netlist with the wiring of those nets and of idn, ist and
iup removed gave 32.4 and 0.35 LSB, which located the cause.

The steering row now holds every device on cf or cst, both cascodes of each
pair, their gate drivers and the logic inverters, directly above the array.
The gate lines came down to 20 to 33 fF.
