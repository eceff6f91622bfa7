# A calibration asked for during a conversion was lost

The logic bench against the real-number model raised cal 20.3 ns after a
start, with the stop 60 ns after it, and held it for six periods. The
conversion read its right code, but no calibration followed and ready came
back with the old offset. The sequencer acted on the cal pin's rising edge in
the idle state only, and the edge is a one-period pulse after the pin's
synchroniser, so an edge during a conversion, its stretch or its precharge
was dropped. A cal raised two periods before a start worked, because the
arbitration state saw it first.

The sequencer now keeps a rising edge of cal seen in any other state as an
owed calibration, which the next precharge runs before ready rises again.
The logic bench converts with cal raised during a conversion and checks that
the calibration runs and stores the offset again (65,732 checks passed,
none failed, `make -C rtl bench` on the fixed logic).
