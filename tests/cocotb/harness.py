# ----------------------------------------------------------------------------
# harness.py  boxtick_top clocked around the model's plant
# ----------------------------------------------------------------------------
import math

from cocotb.triggers import Timer

from boxtick import model

# ---------------------------------------------------------------- register map
CTRL, NINT, NFRAC, GEAR_ACQ, GEAR_TRK, MON_THR = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
STATUS, MON_COUNT, MON_DENSITY, BAND, FINE, TRIM = 0x18, 0x1C, 0x20, 0x24, 0x28, 0x2C
KP, TRIM_SET, GAIN = 0x30, 0x34, 0x38
CURVE = 0x40                      # one point for each NINT, 0x40 + 4 (NINT - 12)

STATE_NAMES = ("off", "bias", "band", "fll", "align", "acq", "track")
STATE = {name: index for index, name in enumerate(STATE_NAMES)}

PS = 1e-12


def ps(seconds):
    return int(round(seconds / PS))


class Transfer:
    def __init__(self, address, data):
        self.address, self.data = address, data
        self.phase = 0
        self.value = None
        self.error = None

    @property
    def done(self):
        return self.phase == 3


class HeldTuning:
    """The plant's tuning map with its frequency held, as a DCO whose codes no longer reach it."""

    def __init__(self, tuning, hz):
        self.tuning = tuning
        self.held_hz = float(hz)

    def hz(self, band, fine10):
        return self.held_hz

    def __getattr__(self, name):
        return getattr(self.tuning, name)


class Harness:
    """Drives clk_ref, clk_ld, clk_pre and ph from the plant, and the plant from the logic's codes.

    Events run in time order. The plant is advanced at each ld's falling edge with the codes the
    logic drives after that ld, and its decision is the early input for the next ld.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.f_ref = float(plant.fits["f_ref_hz"])
        self.ld_width = float(plant.fits["ld_width_s"])
        self.now = 0.0
        self.ref_index = 0
        self.ref_high = False
        self.ref_fall = None
        self.rise_time = 0.0
        self.divider_on = False
        self.ld_rise = None
        self.ld_fall = None
        self.pre_offset = None
        self.pre_index = 0
        self.pre_high = False
        self.pre_next = None
        self.pre_skew = 0.0
        self.transfers = []
        self.mmd_reset = 1
        self.pre_reset = 1
        self.ld_cycles = 0
        self.ref_cycles = 0
        self.watch = []
        self.last = None

    # ---------------------------------------------------------------- start
    async def start(self):
        dut = self.dut
        for name in ("clk_ref_i", "clk_ld_i", "clk_pre_i", "early_i", "psel_i", "penable_i", "pwrite_i"):
            getattr(dut, name).value = 0
        dut.ph_i.value = 0
        dut.paddr_i.value = 0
        dut.pwdata_i.value = 0
        dut.rst_ni.value = 0
        await Timer(1000, unit="ps")
        dut.rst_ni.value = 1
        self.now = 1000 * PS

    # ---------------------------------------------------------------- registers
    def queue(self, address, data=None):
        transfer = Transfer(address, data)
        self.transfers.append(transfer)
        return transfer

    async def write(self, address, data):
        transfer = self.queue(address, data)
        await self.run(until=lambda: transfer.done, limit_s=2e-6)
        if not transfer.done:
            raise RuntimeError(f"write to {address:#x} did not finish (reference stopped?)")

    async def read(self, address):
        transfer = self.queue(address)
        await self.run(until=lambda: transfer.done, limit_s=2e-6)
        if not transfer.done:
            raise RuntimeError(f"read of {address:#x} did not finish (reference stopped?)")
        return transfer.value

    def _apb_after_rise(self):
        """Setup and access phases, moved on after each rising edge of clk_ref."""
        dut = self.dut
        if not self.transfers:
            return
        transfer = self.transfers[0]
        if transfer.phase == 0:
            dut.psel_i.value = 1
            dut.penable_i.value = 0
            dut.pwrite_i.value = 0 if transfer.data is None else 1
            dut.paddr_i.value = transfer.address
            dut.pwdata_i.value = 0 if transfer.data is None else transfer.data
            transfer.phase = 1
        elif transfer.phase == 1:
            dut.penable_i.value = 1
            transfer.phase = 2
        elif transfer.phase == 2:
            dut.psel_i.value = 0
            dut.penable_i.value = 0
            transfer.phase = 3
            self.transfers.pop(0)

    def _apb_before_rise(self):
        if self.transfers and self.transfers[0].phase == 2:
            self.transfers[0].value = int(self.dut.prdata_o.value)
            self.transfers[0].error = int(self.dut.pslverr_o.value)

    # ---------------------------------------------------------------- prescaler
    def _pre_time(self):
        if self.pre_offset is None:
            return None
        return self.plant.time_of(self.pre_offset + self.pre_index) + self.pre_skew

    def set_pre_skew(self, seconds, period):
        """Delay clk_pre (and so the wrap count) behind the Johnson state that clk_ref samples."""
        if not 0 <= seconds < 8 * period:
            raise ValueError(f"a skew of {seconds:.3g} s is not within half a prescaler cycle")
        self.pre_skew = float(seconds)

    def _johnson_state(self, time):
        if self.pre_offset is None:
            return 0
        edges = int(math.floor(self.plant.phase(time) + 1e-9)) - self.pre_offset
        # Keep the sampled state consistent with the level of ph[7] already driven. With a skew the
        # state may be one half-cycle ahead of it, because the next toggle is still in flight.
        last = self.pre_index - 8
        edges = min(max(edges, last), last + (15 if self.pre_skew else 7))
        return edges % 16

    # ---------------------------------------------------------------- events
    def _next_events(self):
        events = []
        if self.plant.ref_hz is not None:
            if self.ref_high:
                events.append((self.ref_fall, 0, "ref_fall"))
            else:
                events.append((self.plant.ref_time(self.ref_index), 0, "ref_rise"))
        if self.pre_offset is not None:
            events.append((self._pre_time(), 1, "pre"))
        if self.divider_on:
            if self.ld_fall is not None:
                events.append((self.ld_fall, 2, "ld_fall"))
            else:
                events.append((self.ld_rise, 2, "ld_rise"))
        return min(events)

    async def run(self, until=None, limit_s=None, cycles=None):
        """Run events until the predicate holds, limit_s more seconds pass, or cycles more ld edges."""
        end = None if limit_s is None else self.now + limit_s
        end_cycle = None if cycles is None else self.ld_cycles + cycles
        while True:
            if until is not None and until():
                return True
            if end_cycle is not None and self.ld_cycles >= end_cycle:
                return False
            time, _, kind = self._next_events()
            if end is not None and time > end:
                if ps(end) > ps(self.now):
                    await Timer(ps(end) - ps(self.now), unit="ps")
                self.now = end
                return False
            step = ps(time) - ps(self.now)
            if step > 0:
                await Timer(step, unit="ps")
                self.now = time
            getattr(self, "_" + kind)(time)

    def _ref_rise(self, time):
        dut = self.dut
        self._apb_before_rise()
        dut.ph_i.value = model.Plant.johnson_bits(self._johnson_state(time))
        dut.clk_ref_i.value = 1
        self.ref_high = True
        self.ref_fall = time + 0.5 / self.f_ref
        self.ref_index += 1
        self.ref_cycles += 1
        self.rise_time = time

    def _ref_fall(self, time):
        dut = self.dut
        dut.clk_ref_i.value = 0
        self.ref_high = False
        self._apb_after_rise()

        # divider and prescaler resets, changed at the rising edge just past
        mmd_reset = int(dut.mmd_rst_o.value)
        pre_reset = int(dut.pre_rst_o.value)
        if pre_reset != self.pre_reset:
            self.pre_reset = pre_reset
            if pre_reset:
                self.pre_offset = None
                self.pre_high = False
                dut.clk_pre_i.value = 0
            else:
                self.pre_offset = int(math.floor(self.plant.phase(self.rise_time) + 1e-9))
                self.pre_index = 8
        if mmd_reset != self.mmd_reset:
            self.mmd_reset = mmd_reset
            if mmd_reset:
                self.divider_on = False
                self.ld_fall = None
                self.dut.clk_ld_i.value = 0
            else:
                self.plant.restart(self.rise_time)
                self.divider_on = True
                self.ld_rise = max(self.plant.ld_next, time)
                self.ld_fall = None
        for callback in self.watch:
            callback(self, "ref")

    def _pre(self, time):
        self.pre_high = (self.pre_index % 16) == 8
        self.dut.clk_pre_i.value = int(self.pre_high)
        self.pre_index += 8

    def _ld_rise(self, time):
        self.dut.clk_ld_i.value = 1
        self.ld_fall = time + self.ld_width

    def _ld_fall(self, time):
        dut = self.dut
        dut.clk_ld_i.value = 0
        codes = (int(dut.band_o.value), int(dut.fine_o.value), int(dut.mod_o.value), int(dut.nr_o.value),
                 int(dut.nf_o.value), int(dut.trim_r_o.value), int(dut.trim_f_o.value))
        result = self.plant.cycle(*codes)
        dut.early_i.value = int(result["early"])
        self.last = result
        self.last_codes = codes
        self.ld_cycles += 1
        self.ld_fall = None
        self.ld_rise = max(result["ld_s"], time)
        for callback in self.watch:
            callback(self, "ld")

    # ---------------------------------------------------------------- DCO faults
    def hold_dco(self, hz):
        """Run the plant's DCO at hz from its next cycle on, whatever codes the logic drives."""
        self.plant.tuning = HeldTuning(self.plant.tuning, hz)

    # ---------------------------------------------------------------- reference
    def stop_reference(self):
        self.plant.set_ref(None)

    def restore_reference(self):
        self.plant.set_ref(self.f_ref)
        self.ref_index = self.plant.ref_first
        self.ref_high = False
        self.dut.clk_ref_i.value = 0

    # ---------------------------------------------------------------- peeks
    def state(self):
        return STATE_NAMES[int(self.dut.u_sequencer.state_q.value)]

    def gear(self):
        return int(self.dut.u_loop.gear_o.value)
