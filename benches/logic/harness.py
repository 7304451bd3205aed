# =============================================================================
# harness.py                     RTL clock, ports and plant loop for cocotb
# =============================================================================
#
# One coroutine is the reference: it drives clk_lg, runs the plant eight
# reference cycles a logic cycle and drives the RTL's inputs at state 4, the
# falling edge of clk_lg. The RTL's outputs change only on the rising edge,
# so they are read half a cycle after it.

import math

from cocotb.triggers import Timer

from model.plant import REFMON_TIMEOUT_S, Controls

REQUIRED = {"clk": 1, "rst_n": 1, "ref_ok": 1, "count": 13, "early": 1, "late": 1,
            "reg_addr": 5, "reg_wdata": 16, "reg_we": 1, "coarse": 6, "fine": 128,
            "inj_en": 1, "cnt_gate": 1, "cnt_clr": 1, "div_en": 1, "lock": 1, "lol": 1,
            "cal_fail": 1, "reg_rdata": 16}
OPTIONAL = {"amp_hi": 1, "inj_weak": 1, "amp": 3, "weak_sel": 2}

TRACE = ("time", "coarse", "fine", "inj_en", "inj_weak", "lock", "lol", "cal_fail", "dead",
         "slips", "detuning", "amp", "div_en", "early", "late", "timing_ps", "count", "mode")

ADDRESS_STATUS = 0x02
ADDRESS_WEAK = 0x07
STATUS_CAL_FAIL = 5


class Unknown(Exception):
    """An output of the logic read X or Z."""


def interface_faults(dut):
    """Ports of the interface that are missing or of another width."""
    faults = []
    for name, width in list(REQUIRED.items()) + list(OPTIONAL.items()):
        handle = getattr(dut, name) if hasattr(dut, name) else None
        if handle is None:
            faults.append(f"port {name} missing")
            continue
        actual = len(handle) if hasattr(handle, "__len__") else 1
        if actual != width:
            faults.append(f"port {name} is {actual} bits, not {width}")
    return faults


class Harness:
    def __init__(self, dut):
        self.dut = dut
        self.has = {name: hasattr(dut, name) for name in OPTIONAL}
        self.coarse_bits = len(dut.coarse)
        self.plant = None
        self.controls = Controls()
        self.time_s = 0.0
        self.cycle_index = 0
        self.hooks = []
        self.reset_state()

    # ---- signals -----------------------------------------------------------------
    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise Unknown(f"{name} reads {value}")
        return int(value)

    def read_fine(self):
        value = self.dut.fine.value
        if not value.is_resolvable:
            raise Unknown(f"fine reads {value}")
        word = value.to_unsigned()
        code = word.bit_count()
        if word != (1 << code) - 1:
            raise Unknown(f"fine word {word:#034x} is not a thermometer")
        return code

    def mode(self):
        """The sequencer's mode, for trace summaries only."""
        try:
            return int(self.dut.mode.value)
        except (AttributeError, ValueError, TypeError):
            return -1

    def drive_inputs(self, early=0, late=0, count=0, amp_hi=0):
        dut = self.dut
        dut.early.value = early
        dut.late.value = late
        dut.count.value = count
        if self.has["amp_hi"]:
            dut.amp_hi.value = amp_hi

    # ---- run records -------------------------------------------------------------------
    def reset_state(self):
        self.time_s = 0.0
        self.cycle_index = 0
        self.events = []
        self.trace = []
        self.last_mode = None
        self.last_flags = (0, 0, 0, 0, 0)
        self.hooks = []

    def note(self, text):
        self.events.append((self.time_s, text))

    def summary(self, last=12):
        """Mode changes and flag edges, the last few, for a failing case."""
        return "; ".join(f"{time * 1e6:.3f} us {text}" for time, text in self.events[-last:])

    # ---- one logic cycle ----------------------------------------------------------------
    async def cycle(self):
        dut, plant, controls = self.dut, self.plant, self.controls
        edge_time = self.time_s
        high_ps, low_ps = self.half_periods()

        dut.clk.value = 1
        await Timer(high_ps, unit="ps")

        controls.coarse = self.read("coarse")
        controls.fine = self.read_fine()
        controls.inj_en = self.read("inj_en")
        controls.inj_weak = self.read("inj_weak") if self.has["inj_weak"] else 0
        controls.cnt_gate = self.read("cnt_gate")
        controls.cnt_clr = self.read("cnt_clr")
        controls.div_en = self.read("div_en")
        controls.amp = self.read("amp") if self.has["amp"] else 0
        lock, lol, cal_fail = self.read("lock"), self.read("lol"), self.read("cal_fail")

        plant.apply(controls)
        detuning = plant.detuning_hz()
        mode = self.mode()
        if mode != self.last_mode:
            self.note(f"mode {mode} coarse {controls.coarse} fine {controls.fine} "
                      f"detuning {detuning * 1e-6:+.1f} MHz")
            self.last_mode = mode
        flags = (lock, lol, cal_fail, controls.inj_en, controls.inj_weak)
        if flags != self.last_flags:
            for name, old, new in zip(("lock", "lol", "cal_fail", "inj_en", "inj_weak"),
                                      self.last_flags, flags):
                if old != new:
                    self.note(f"{name} {new} (coarse {controls.coarse} fine {controls.fine})")
            self.last_flags = flags

        early, late, count, amp_hi = plant.logic_cycle(controls)
        self.trace.append((edge_time, controls.coarse, controls.fine, controls.inj_en,
                           controls.inj_weak, lock, lol, cal_fail, int(early == late),
                           plant.slips, detuning, controls.amp, controls.div_en, early, late,
                           plant.timing_ps(), count, mode))

        dut.clk.value = 0
        self.drive_inputs(early, late, count, amp_hi)
        await Timer(low_ps, unit="ps")

        self.time_s += 8 * plant.period
        self.cycle_index += 1
        for hook in self.hooks:
            hook(self)

    def dump(self, path):
        """The whole trace as CSV, for a failing case."""
        with open(path, "w") as handle:
            handle.write(",".join(TRACE) + "\n")
            for row in self.trace:
                handle.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value)
                                      for value in row) + "\n")

    def first_time(self, name):
        """Time of the first sample where a flag reads 1, or None."""
        index = TRACE.index(name)
        return next((row[0] for row in self.trace if row[index]), None)

    def column(self, name, start=0.0, end=math.inf):
        """One column of the trace over start <= time < end."""
        index = TRACE.index(name)
        return [row[index] for row in self.trace if start <= row[0] < end]

    def half_periods(self):
        period_ps = round(8e12 * self.plant.period)
        return period_ps // 2, period_ps - period_ps // 2

    # ---- power-up and runs ----------------------------------------------------------------
    async def power_up(self, plant):
        """rst_n low for two logic cycles, released at a falling edge (time 0)."""
        dut = self.dut
        self.plant = plant
        self.reset_state()
        dut.rst_n.value = 0
        dut.ref_ok.value = 1
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.drive_inputs()
        high_ps, low_ps = self.half_periods()
        for _ in range(2):
            dut.clk.value = 1
            await Timer(high_ps, unit="ps")
            dut.clk.value = 0
            await Timer(low_ps, unit="ps")
        dut.rst_n.value = 1
        await Timer(1, unit="ps")

    async def run_for(self, seconds, until=None):
        """Logic cycles for a time, or until until(harness) holds; True if it did."""
        end = self.time_s + seconds
        while self.time_s < end:
            await self.cycle()
            if until is not None and until(self):
                return True
        return False

    async def stop_reference(self, seconds, new_f_ref, probe_s=100e-9):
        """The reference stops with clk_lg low and returns at new_f_ref.

        refmon drops ref_ok after its time-out and raises it at the first
        reference edge. Returns lock, lol and inj_en as read probe_s after
        the stop.
        """
        dut, plant = self.dut, self.plant
        stopped = self.time_s
        self.note("reference stops")
        timeout_ps = round(REFMON_TIMEOUT_S * 1e12)
        probe_ps = round(probe_s * 1e12)
        total_ps = round(seconds * 1e12)
        if not timeout_ps < probe_ps < total_ps:
            raise ValueError("probe must fall between refmon's time-out and the return")

        await Timer(timeout_ps, unit="ps")
        dut.ref_ok.value = 0
        await Timer(probe_ps - timeout_ps, unit="ps")
        probed = {name: self.read(name) for name in ("lock", "lol", "inj_en")}
        await Timer(total_ps - probe_ps, unit="ps")

        plant.free_run(seconds)
        plant.set_reference(new_f_ref)
        self.time_s = stopped + seconds
        dut.ref_ok.value = 1
        self.note(f"reference returns at {new_f_ref * 1e-6:.3f} MHz")
        return probed

    # ---- register bus ---------------------------------------------------------------------
    async def read_register(self, address):
        """reg_rdata follows reg_addr by one clock."""
        self.dut.reg_addr.value = address
        await self.cycle()
        await self.cycle()
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise Unknown(f"reg_rdata reads {value}")
        return int(value)

