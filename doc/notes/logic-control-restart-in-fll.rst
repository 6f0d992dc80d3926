=====================================================
logic control: a restart left the FLL stepping in BAND
=====================================================

In the logic testbench case restart_in_fll (tt, N = 16.3), CTRL.restart was written 3 us into the
FLL. The sequencer went back to BIAS and BAND, but the FLL went on with its counts and moved the fine
word three more times during the next band search, whose counts assume the fine code at 512. That
run still reached TRACK, 22.7 ppm off, because its band happened to be found before the word moved
far. A restart later in the FLL can move the word by hundreds of codes inside a band count and pick
the wrong band.

The band search and the FLL each had a start input but nothing to stop them. Both now take a clear
input, driven by the sequencer's apply pulse on every restart: the FLL returns to idle with the word
at mid-scale, and the band search to idle with the bank at 32. After the change the same case keeps
one fine word through BAND and reaches TRACK 1.3 ppm off.
