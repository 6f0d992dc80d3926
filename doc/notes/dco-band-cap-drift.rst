=====================================================
dco: off band units drift for microseconds
=====================================================

A band unit is a 5.4 fF MIM capacitor from a ring node to its bottom plate (kxx), which an nfet
ties to vss while the bit is high. While the bit is low the plate has no DC path. The ring's
swing reaches the plate through the MIM capacitor, about 1.3 V peak to peak, and its low half
goes below vss. The off nfet then conducts from vss, with the plate as its source, so it
rectifies the swing and pumps the plate up. It does so in weak inversion, and the plate keeps
creeping long after start-up and after every band change. A higher plate means less junction
capacitance in series with the unit, so the frequency creeps with it.

The runs below hold bias, DCO and mmd from the operating point with the filter shorted (the
loop bench's DCO deck), the band and fine code of the loop preset, a change to the next band at
600 ns and back at 750 ns. Frequencies are read in 20 ns windows and given against the window
at 580 to 600 ns.

1. Before
=========

In the HEAD circuit the plates of the off units on n2 rose from 0 V to about 0.3 V within 20 ns
and then kept rising (k52: 318 mV at 20 ns, 376 mV at 100 ns, 425 mV at 600 ns, at tt). The
plates on n1 and n3 started at about 0.73 V in the operating point and stayed there.

The start-up drift of the HEAD circuit is listed in the following table.

======  ==========  ========  =========  =========  =========  =========
Corner  Band, fine  20 ns     100 ns     300 ns     500 ns     Run
======  ==========  ========  =========  =========  =========  =========
tt      21, 286     -762 ppm  -400 ppm   -211 ppm   -31 ppm    build/sim/dckp-drift-base-tt
ss      12, 434     -1474     -822       -386       -69        build/sim/dckp-drift-base-ss
ff      35, 314     -262      -111       -97        +40        build/sim/dckp-drift-base-ff
======  ==========  ========  =========  =========  =========  =========

2. Change
=========

Each bottom plate gets a pfet keeper to a shared level vmid, with its gate on the unit's band
bit, so that it conducts only while the bit is low and draws no current while the unit is on.
The kit's pfet_01v8 has a threshold near 1 V at these lengths, so a keeper with its source at
mid-supply hardly conducts in the low half of the swing. In a first trial with vmid at 0.9 V
the keepers clamped the top of the swing and the off nfets clamped the bottom, the plates sat
near 0.3 V, and the frequency at tt fell by 1.1 % (build/sim/dckp-drift-fix-tt). vmid is
therefore a divider of 25 and 150 kohm (1.54 V at 1.8 V, 10 uA) with 1.6 pF of MIM capacitance.
The plates then settle 0.2 to 0.4 V below vmid, and their lowest point stays above 0.4 V, so
the off nfets no longer rectify. Their highest point is 1.88 to 2.01 V at tt and up to 2.02 V at
ff, above the supply (see the open items).

Each keeper's length gives its plate an RC of about 3 ns at tt, from L = 0.5 um on the 10 and
11 unit plates to L = 4 um on the single unit. A stronger keeper would load the off units, since
the unit's own reactance is about 37 kohm at 800 MHz. At band 21 and tt the ring runs 0.8 %
faster than before, because the plates now sit higher and the junction capacitance in series
with each off unit is smaller.

The drift after the change is listed in the following table (build/dckp/dco_c.spice).

======  ==========  =========  =========  =========  =========  =========================
Corner  Band, fine  20 ns      100 ns     300 ns     500 ns     Run
======  ==========  =========  =========  =========  =========  =========================
tt      21, 286     +1497 ppm  +187 ppm   +12 ppm    -4 ppm     build/sim/dckp-drift-c-tt
ss      12, 434     +2294      +570       +19        +0         build/sim/dckp-drift-c-ss
ff      35, 314     +564       +62        -69        +22        build/sim/dckp-drift-c-ff
======  ==========  =========  =========  =========  =========  =========================

The long creep is gone. From 300 ns on the frequency stays within 20 ppm at tt and ss, where the
HEAD circuit was still 200 to 400 ppm away. At ff both circuits wander by up to 120 ppm between
280 and 460 ns, so that wander does not come from the plates. The start-up error is larger and of
the other sign, because the operating point puts every plate at vmid and the plates must fall by
about 0.35 V once the ring runs. The charge they return lifts vmid by about 50 mV, and vmid
recovers with its own 34 ns time constant, which sets the tail.

A band change is listed in the following table, with the first window starting 5 ns after the
change. Band up is read against the window before the return, band back against the window
before the first change.

======  ==========  ==========  ==========  ===========  ===========
Corner  Circuit     Up, first   Back, first Back, 35 ns  Back, 135 ns
======  ==========  ==========  ==========  ===========  ===========
tt      HEAD        +24 ppm     -105 ppm    -39 ppm      +77 ppm
tt      keeper      +1129       +277        -160         -17
ss      HEAD        -111        -83         -45          +46
ss      keeper      +74         +2666       -221         -55
ff      HEAD        -6          -146        -105         +19
ff      keeper      +208        -104        -53          +22
======  ==========  ==========  ==========  ===========  ===========

A plate that was at vss when its unit turns off is pulled up through a keeper in saturation. At
tt the single unit's plate (k01) reached 0.96 V after 5 ns and 1.41 V after 20 ns, and the two
unit plate (k12) reached 1.16 V after 10 ns. At ss the single unit's keeper is weaker, and the
return to band 12 still read -55 ppm 135 ns later.

3. Range
========

The dco bench's sweep waits 2.5 ns after each band change, inside the plates' settling. Its
sweep through the trial configuration stopped at tt with "f(15, 1023) = 1000.6 MHz is outside
the envelope 760..999 MHz" (build/sim/dckp-bands-c-tt), most likely because the probe that sets
the envelope read band 0 while every plate was still rising. The ends of the range were measured
instead with the probe's four codes and 20 ns after each change, as listed in the following
table. The HEAD figures are those of the dco bench.

======  ==============  ==============  ==============  ==============  ==========================
Corner  fmax, HEAD      fmax, keeper    fmin, HEAD      fmin, keeper    Run
======  ==============  ==============  ==============  ==============  ==========================
tt      1402.2 MHz      1384.0 MHz      372.4 MHz       373.3 MHz       build/sim/dckp-ends-c-tt
ss      1147.6          1124.3          288.0           289.6           build/sim/dckp-ends-c-ss
ff      1751.7          1732.0          479.7           480.6           build/sim/dckp-ends-c-ff
======  ==============  ==============  ==============  ==============  ==========================

With the same four codes and 20 ns settle the HEAD circuit gave 1403.1 and 373.3 MHz at tt
(build/sim/dckp-ends-base-tt), and 1749.8 and 480.5 MHz at ff (build/sim/dckp-ends-base-ff). The
keepers cost 1.4 % of fmax at tt and 1.0 % at ff, and nothing of fmin, where every unit is on.
Both ends stay far outside the 600 to 900 MHz range.

4. Open items
=============

Every run above used the DCO before its ring was widened for phase noise (the HEAD circuit
of these runs), and the keeper is not in circuits/dco.spice. It is not ready to replace the floating plates:

* The plates swing up to 0.2 V above the supply, so the off nfet sees up to 2.0 V from drain to
  gate and the keeper up to 2.0 V from source to gate. vmid a little lower would keep them
  within the supply, at the cost of keeper current in the low half of the swing.
* The dco bench's band sweep cannot read the new bank until its settle after a band change is
  longer than the plates' settling, about 20 ns at tt, or the keepers are faster.
* Overlap, band steps and the fine step have not been measured with the keepers, nor the range
  at ss and -40 C.
* vmid follows the supply, and the frequency moves with the plates' level while they settle, so
  the supply pushing of the DCO should be measured again.
* The start-up error of up to +2300 ppm now falls within 100 to 300 ns, and the loop's FLL
  starts inside it. A stiffer vmid would shorten it at the cost of divider current.

5. Commands
===========

The trial configuration build/dckp/trial.toml is signoff/boxtick.toml with the DCO and the mmd
pointed at copies (the committed mmd, and the DCO that -D dco=... selects) and the benches of
build/dckp added. For example::

    signoff sim build/dckp/trial.toml drift --corner tt -D dco=/work/main/build/dckp/dco_base.spice \
        --out build/sim/dckp-drift-base-tt
    signoff sim build/dckp/trial.toml drift --corner tt -D dco=/work/main/build/dckp/dco_c.spice \
        --out build/sim/dckp-drift-c-tt
    signoff sim build/dckp/trial.toml ends --corner tt -D dco=/work/main/build/dckp/dco_c.spice \
        --out build/sim/dckp-ends-c-tt
