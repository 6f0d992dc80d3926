===================================================
cancel: trim range short of both ends of the band
===================================================

The first cut loaded each element with three binary coarse capacitors (nfet gates on n1) and
trimmed the starve current with five binary diode segments. Probe runs of both lines at codes 0
and 255 gave 75.7 to 128 ps at ss and 46.6 to 97.5 ps at ff, while the lines must reach 66 to
110 ps (tau_f) and 58 to 96 ps (tau_r) at every corner, so ss above about 722 MHz and ff below
about 641 MHz could not calibrate. The coarse load adds a fixed delay while the fine trim scales
the delay by a share, so a wider coarse range leaves the fine range of the fastest settings short
of a coarse step, and a fine step large enough there exceeds 0.5 ps at the slowest settings.

The coarse load is gone. All eight trim bits now add width to the diode that sets the starve
current (a coarse bit weighs 25.4 fine bits), so coarse and fine steps scale together at every
corner. The element was made faster at code 0: a 6 um input pfet, a 5 um switch and a starve
device of W/L 40 mirrored 20 times from the base diode, 1.3 mA while the edge passes. The
delay-line bench now reads these ranges (codes 0 and 255, both lines):

======  ===============  ===============
corner  tau_f (ps)       tau_r (ps)
======  ===============  ===============
tt      47.3 to 133.3    47.3 to 131.2
ss      58.2 to 122.2    58.2 to 121.5
ff      36.6 to 135.6    36.5 to 131.6
======  ===============  ===============

Both channel ends calibrate at tt, ss and ff (trim_miss_600_ps and trim_miss_900_ps are 0). The
lowest tau_r at ss is 0.2 ps above the 58 ps margin line, and 2.6 ps below the 60.8 ps that
900 MHz needs. At the crossings the range falls short again (see cancel-trim-cold and
cancel-trim-hot, and doc/runs/crossings_dline.txt).
