===================================================
dco: fine gain below 100 ppm at ss, upper codes
===================================================

The second-cut DAC adds conductance to the tail nodes. The frequency then rises less with each
code as the code rises: the rising edges do not depend on the tails at all, and the falling edge
is shared between the tail and the ring nfet, so f saturates as the tail conductance grows. At ss
(band 6, run folder build/sim/d2-v3slope-ss) the period follows 1013.6 ps + 156.0 ns / (code +
569) within 0.02 ps, so the tails set only 21 % of the period at fine 0 and the DAC multiplies
their conductance by 2.8 over the codes.

The slope runs of tools/dco_second_cut.py (fine code in steps of 64 in the band that holds 800
MHz, run folders build/sim/d2-slope-C and build/sim/d2-v3slope-C) gave the gains below. The used
codes were taken as the middle code plus or minus one band step over the slope.

The gains of the first trial's sizings are listed in the following table (ppm a code).

=====================================  ======  ===========  ===========  ========  ===========
sizing                                 corner  fine range   used codes   gain      gain, codes
                                               (band, %)                 (used)    32 to 991
=====================================  ======  ===========  ===========  ========  ===========
fingers 0.42 x 1 um, tail 100 um       ss      12.75 (6)    282..742     75..144   241..55
fingers 0.42 x 1 um, tail 100 um       ff      21.76 (33)   443..581     125..177  499..72
fingers 0.5 x 1 um, tail 90 um         ss      15.84 (6)    322..702     89..155   340..57
fingers 0.5 x 1 um, tail 90 um         ff      27.60 (31)   455..569     157..180  708..75
=====================================  ======  ===========  ===========  ========  ===========

Two changes followed.

The tails, every DAC finger and the vn diode now have L 1.25 um, the diode 20 um wide so that vn
holds. The tails' share of the fall grows, and at ss the fine range in band 6 rose from 15.8 to
17.9 % and the middle gain from 116 to 127 ppm, with the slope's shape nearly unchanged (fit
1013.4 ps + 158.6 ns / (code + 524)). The range at ss and -40 C stays above 930 MHz (944.0 MHz in
the dco bench).

The used codes now follow band search as the logic runs it (band_search.sv): the search counts at
the middle code and keeps the slowest band that still runs fast, so the channel lands between the
middle code and one band step below it. A count's resolution (0.3 %) widens that on both sides.
The codes above the middle, where the slope is least, are reached only by drift after lock. The
tool prints the symmetric window's figures beside the new ones, and it now picks the channel's
band by the same rule from measured frequencies, with the band step measured at the middle code.

The gains of the second cut are listed in the following table (ppm a code).

======  ===========  ============  ===========  =====  ================  =====  =========
corner  fine range   used codes    gain (used)  ratio  gain, symmetric   ratio  run
        (band, %)
======  ===========  ============  ===========  =====  ================  =====  =========
tt      25.53 (18)   435..525      158..203     1.29   158..179          1.13   slope-tt
ss      17.94 (6)    338..531      120..173     1.45   97..173           1.79   slope-ss
ss      18.77 (9)    353..530      125..181     1.44   101..181          1.78   slope-ss2
ff      35.30 (36)   469..522      187..215     1.15   187..215          1.15   slope-ff
======  ===========  ============  ===========  =====  ================  =====  =========

The run folders are build/sim/s7-slope-C. The first ss run took its band and band step (2.53 %) from
the probe's envelope, before the tool measured them. The second (slope-ss2) found band 9 by band
search's rule, with a measured step of 2.40 %. The measured band steps at the middle code were
1.41 % at tt (band 18) and 0.98 % at ff (band 36). The middle gain of the dco bench (codes 448 and
576 in the band of the loop's preset) was 166.5 ppm at tt, 129.5 at ss, 197.3 at ff, 197.0 at tt
and -40 C and 188.1 at ss and -40 C, all inside the FLL's clamp of 100 to 280.

A slope flatter than this needs the rising edge in the DAC's reach as well (pfet fingers on the
head nodes from the same thermometer lines). That adds about 120 devices to the 410 of the DCO,
and with them about a quarter to every DCO deck's time, which the dco bench's budget does not
hold, so it was not tried.
