=============================================
cancel: trim too short at ff, hot, low supply
=============================================

At ff with 1.71 V and 125 C the range probes of the delay-line bench (signoff sim, --corner ff
--at vdd=1.71 --at temp=125 --samples 0) read 45.1 to 89.9 ps for the fb line and 45.1 to
89.2 ps for the ref line. tau_f must reach 104.2 ps for 600 MHz, so the fb line cannot
calibrate below about 695 MHz there (trim_miss_600_ps 14.3). The constant-gm reference gives
more starve current when hot, and fast devices at low supply leave little of the delay in the
starved stage. Together with the cold case (see cancel-trim-cold) this asks for a starve
reference that tracks the element's own speed rather than the constant-gm current, which is
not built yet.
