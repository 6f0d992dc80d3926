===================================================
dco: fine gain below 100 ppm at ss, upper codes
===================================================

The second-cut DAC adds conductance to the tail nodes. The frequency then rises less with each
code as the code rises: the rising edges do not depend on the tails at all, and the falling edge
is shared between the tail and the ring nfet, so f saturates as the tail conductance grows. The
slope runs of tools/dco_second_cut.py (fine code in steps of 64 in the band that holds 800 MHz,
run folders build/sim/d2-slope-C and build/sim/d2-v3slope-C) gave the gains below. The used
codes are the middle code plus or minus one band step over the slope, where band search leaves
a channel.

The gains of the two sizings are listed in the following table (ppm a code).

=====================================  ======  ===========  ===========  ========  ===========
sizing                                 corner  fine range   used codes   gain      gain, codes
                                               (band, %)                 (used)    32 to 991
=====================================  ======  ===========  ===========  ========  ===========
fingers 0.42 x 1 um, tail 100 um       ss      12.75 (6)    282..742     75..144   241..55
fingers 0.42 x 1 um, tail 100 um       ff      21.76 (33)   443..581     125..177  499..72
fingers 0.5 x 1 um, tail 90 um         ss      15.84 (6)    322..702     89..155   340..57
fingers 0.5 x 1 um, tail 90 um         ff      27.60 (31)   455..569     157..180  708..75
=====================================  ======  ===========  ===========  ========  ===========

The slope stays within a factor of 2 over the used codes (1.93 and 1.75 at ss), and the mid-code
gain spans only 101 to 148 ppm (first sizing) over ss and ff where the first cut spanned 70 to
446. The upper used codes at ss still fall below the FLL's 100 ppm clamp. Tails of 2 um with
2 um fingers (build/sim/d2-v2slope-ss) raised the range to 15.6 % but not the shape (331 down to
58 ppm over the codes). A flatter slope needs the rising edge in the DAC's reach as well, for
example pfet fingers on the head nodes driven from the same thermometer lines.
