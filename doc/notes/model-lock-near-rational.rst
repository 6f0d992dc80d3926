=================================================================
model: a channel near 13/16 does not lock from reset trims either
=================================================================

With the start-up shortened to 820 reference cycles, cold starts on the tt fits
(build/sim/loop-fits5-tt, DCO noise left out) were run on 12 further channels, two seeded random
fractions of each NINT from 12 to 17. One of them, 14 + 53197/65536, did not lock at DAC gain 0.8
and 1.0 in 4,096 cycles from ACQ and locked at 25.4 us at 1.2. The start-up before the change was no
better there (29.3, 53.6 and 77.9 us). The fraction lies 51/65536 from 13/16, so the residue takes
nearly the same 16 values every 16 cycles and drifts slowly through them. With the fb line at its
reset trim, each wrap of one of those values steps the feedback edge, as on a near-integer channel
(model-near-integer-trims.rst).

The following table gives the lock time with the reset trims (0x90 on both lines) and with the trims
at which the fitted lines hold T_v/16 and 7 T_v/128 on the channel (boxtick.model_figures.Channel),
at DAC gain 0.8, 1.0 and 1.2.

===============  ======================  ===========================
channel          reset trims (us)        calibrated trims (us)
===============  ======================  ===========================
14 + 53197       never, never, 25.4      17.1, 17.9, 17.3
15 + 64          33.2, 35.8, 20.8        19.1, 18.0, 18.4
15 + 65472       never, never, never     17.6, 17.6, 17.3
15 + 59000       17.5, 19.2, 19.3        17.5, 17.6, 17.7
===============  ======================  ===========================

The trims were forced into the model's start-up for this check only. The right-hand column comes
from the following run in the repository's root, and the left-hand column from the same run with the
forced trims left out::

    python3 - <<'EOF'
    import json
    from boxtick import model_logic as logic
    from boxtick.model_figures import Channel
    fits = json.load(open("build/sim/loop-fits5-tt/spec/fits/tt/fits/fits.json"))
    fits["fine_settle_s"] = 0.0
    init = logic.Logic.__init__
    for nint, nfrac in ((14, 53197), (15, 64), (15, 65472), (15, 59000)):
        channel = Channel(fits, nint, nfrac, 50.0)
        trims = (channel.trim_r, channel.trim_f)
        logic.Logic.__init__ = (lambda self, *args, trims=trims, **named:
                                init(self, *args, trims=trims, **named))
        print(nint, nfrac, [logic.cold_start(fits, nint, nfrac, 50.0, dac_gain=gain,
                                             noise=False)["lock_us"] for gain in (0.8, 1.0, 1.2)])
    EOF

Fix: none in the start-up logic, which hands ACQ a word within 544 ppm of the target over 165 cold
starts on these fits (logic-control-fll-time.rst). The misses follow the trims, so a near-rational
fraction needs the same remedy as a near-integer one: trim presets by channel before the restart, or
a calibration of the fb line within the cold-start budget.
