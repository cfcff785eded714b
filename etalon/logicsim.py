"""et_ctrl in Icarus under cocotb, closed around the sampled loop model."""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, RisingEdge, Timer

from etalon.loopmodel import Inputs, Loop, Params
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in
       ("et_sync.sv", "et_reset_sync.sv", "et_regs.sv", "et_seq.sv", "et_ctrl.sv")]
TOP = "et_ctrl"

# REGISTER MAP
CTRL, STATUS, CONFIG = 0x0, 0x4, 0x8
ENABLE, STANDBY, AUTO_RELOCK, OVERRIDE = 0x1, 0x2, 0x4, 0x8
STATES = ("RESET", "PRESET", "SEARCH", "CLOSE", "ACQUIRE", "LOCKED", "STANDBY", "WAKE", "FAIL")

DIVIDE = 8
PCLK_PS = 20000               # 50 MHz, unrelated to the reference
AFTER_LOCK = 64               # cycles over which the error after lock is judged
PHASE_LIMIT = 120e-12         # static phase error limit of the specification
COLD_START_LIMIT = 4000       # cycles allowed before a cold start counts as no lock
STANDBY_TIME = 10e-6          # standby of the wake case


# MEASUREMENTS

def _levels(trace, name):
    values = list(trace)
    for index, value in enumerate(values):
        if value not in (0, 1, True, False):
            raise MeasureError(f"{name}: sample {index} is {value!r}, not a logic level")
    return [int(value) for value in values]


def lock_rise(lock, begin=0):
    """Index of the first period from begin in which lock reads high after reading low, or -1."""
    levels = _levels(lock, "lock")
    if not 0 <= begin < len(levels):
        raise MeasureError(f"start index {begin} is outside a trace of {len(levels)} periods")
    if levels[begin]:
        raise MeasureError(f"lock is already high at period {begin}")
    for index in range(begin + 1, len(levels)):
        if levels[index]:
            return index
    return -1


def lock_cycles(lock, release):
    """Reference cycles from the release of reset to the rise of lock, or -1."""
    rise = lock_rise(lock, release)
    return -1 if rise < 0 else rise - release


def error_after_lock(lock, error, begin=0, count=AFTER_LOCK):
    """Largest |error| over count periods from the first period in which lock reads high."""
    levels = _levels(lock, "lock")
    try:
        errors = [float(value) for value in error]
    except (TypeError, ValueError):
        raise MeasureError("an error sample is not a number") from None
    if len(errors) != len(levels):
        raise MeasureError(f"lock has {len(levels)} periods and error {len(errors)}")
    rise = lock_rise(levels, begin)
    if rise < 0:
        raise MeasureError("lock never rises")
    window = errors[rise:rise + count]
    if len(window) < count:
        raise MeasureError(f"only {len(window)} periods after lock, {count} needed")
    if not all(math.isfinite(value) for value in window):
        raise MeasureError("an error sample after lock is not finite")
    return max(abs(value) for value in window)


# HARNESS

class Trace:
    """One entry per reference period, taken half a period after its edge."""

    FIELDS = ("running", "clk_edge", "good_pin", "band", "start", "preset", "pump_en", "bias_en",
              "lock", "cal_fail", "state", "early", "inwin", "harmonic", "ref_ok", "error",
              "delay", "vctrl", "pairing")

    def __init__(self):
        for name in self.FIELDS:
            setattr(self, name, [])

    def __len__(self):
        return len(self.lock)


class Harness:
    def __init__(self, dut, params, vctrl=None):
        self.dut = dut
        self.params = params
        self.loop = Loop(params, vctrl)
        self.period_fs = round(params.period * 1e15)
        self.trace = Trace()
        self.errors = []
        self.monitors = []
        self.count = 0
        self.divider = 0
        self.paused = 0
        self.released = None
        self.tick = Event()
        self.last = None

    # STARTING AND STOPPING

    async def start(self):
        dut = self.dut
        for name in ("rst_n", "presetn", "psel", "penable", "pwrite", "paddr", "pwdata",
                     "early", "inwin", "harmonic", "clk_logic"):
            getattr(dut, name).value = 0
        dut.ref_ok.value = 1
        Clock(dut.pclk, PCLK_PS, unit="ps").start()
        cocotb.start_soon(self._reference())
        await self.cycles(2)

    async def reset(self, logic_cycles=4):
        self.dut.rst_n.value = 0
        self.dut.presetn.value = 0
        await self.cycles(DIVIDE * logic_cycles)
        self.dut.rst_n.value = 1
        self.dut.presetn.value = 1
        self.released = self.count

    def pause(self, periods):
        """Stop the reference, and with it clk_logic, for this many periods."""
        self.paused = int(periods)

    def fail(self, message):
        self.errors.append(f"period {self.count}: {message}")

    # REFERENCE, DIVIDER AND MODEL

    async def _reference(self):
        dut = self.dut
        half = self.period_fs // 2
        while True:
            running = self.paused == 0
            clk_edge = False
            if running:
                phase = self.divider % DIVIDE
                if phase == 0:
                    clk_edge = True
                    dut.clk_logic.value = 1
                elif phase == DIVIDE // 2:
                    dut.clk_logic.value = 0
                self.divider += 1
            good_pin = self.last is not None and self.last["inwin"] and not self.last["harmonic"]
            await Timer(half, unit="fs")

            logic = self.outputs()
            inputs = Inputs(band=logic["band"], start=bool(logic["start"]), preset=bool(logic["preset"]),
                            pump_en=bool(logic["pump_en"]), bias_en=bool(logic["bias_en"]),
                            ref_running=running)
            result = self.loop.cycle(inputs)
            dut.early.value = int(result.early)
            dut.inwin.value = int(result.inwin)
            dut.harmonic.value = int(result.harmonic)
            dut.ref_ok.value = int(result.ref_ok)

            record = dict(logic, running=running, clk_edge=clk_edge, good_pin=bool(good_pin),
                          early=result.early, inwin=result.inwin, harmonic=result.harmonic,
                          ref_ok=result.ref_ok, error=result.error, delay=result.delay,
                          vctrl=result.vctrl, pairing=result.pairing)
            for name in Trace.FIELDS:
                getattr(self.trace, name).append(record[name])
            self.last = record
            for monitor in self.monitors:
                monitor(self, record)

            self.count += 1
            if self.paused:
                self.paused -= 1
            tick, self.tick = self.tick, Event()
            tick.set()
            await Timer(self.period_fs - half, unit="fs")

    def outputs(self):
        dut = self.dut
        values = {}
        for name in ("band", "start", "preset", "pump_en", "bias_en", "lock", "cal_fail"):
            signal = getattr(dut, name).value
            if not signal.is_resolvable:
                raise AssertionError(f"period {self.count}: {name} is {signal}")
            values[name] = int(signal)
        values["state"] = STATES[int(dut.sequencer.state_q.value)]
        return values

    # WAITING

    async def cycles(self, count):
        for _ in range(int(count)):
            await self.tick.wait()

    async def until(self, condition, limit):
        """Wait until condition(record) holds; return the period, or -1 after limit periods."""
        for _ in range(int(limit)):
            await self.tick.wait()
            if condition(self.last):
                return self.count - 1
        return -1

    # APB3

    async def _pclk_rise(self):
        await RisingEdge(self.dut.pclk)

    async def _transfer(self, address, write, data=0):
        dut = self.dut
        await self._pclk_rise()
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data if write else 0
        await self._pclk_rise()
        dut.penable.value = 1
        await Timer(PCLK_PS // 4, unit="ps")
        if not int(dut.pready.value):
            raise AssertionError("pready low in an access phase")
        error = int(dut.pslverr.value)
        read = dut.prdata.value
        await self._pclk_rise()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if not write and not read.is_resolvable:
            raise AssertionError(f"prdata is {read} at address {address:#x}")
        return (0 if write else int(read)), error

    async def write(self, address, data):
        _, error = await self._transfer(address, True, data)
        return error

    async def read(self, address):
        value, _ = await self._transfer(address, False)
        return value

    async def read_checked(self, address):
        value, error = await self._transfer(address, False)
        if error:
            raise AssertionError(f"pslverr on a read of {address:#x}")
        return value


# CASES FOR OTHER BENCHES

async def cold_start(harness):
    """Reset, enable and run to lock and 64 cycles beyond it."""
    await harness.start()
    await harness.reset()
    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    rise = await harness.until(lambda record: record["lock"] or record["cal_fail"],
                               COLD_START_LIMIT)
    if rise >= 0 and harness.last["lock"]:
        await harness.cycles(AFTER_LOCK + 2)
    trace = harness.trace
    cycles = lock_cycles(trace.lock, harness.released)
    result = {
        "case": "cold_start",
        "period": harness.params.period,
        "lock_cycles": cycles,
        "cal_fail": bool(any(trace.cal_fail)),
        "band": trace.band[-1],
        "pairing": trace.pairing[-1],
        "max_abs_error_after_lock": None,
    }
    if cycles >= 0:
        result["max_abs_error_after_lock"] = error_after_lock(trace.lock, trace.error, harness.released)
    result["passed"] = (cycles >= 0 and not result["cal_fail"] and result["pairing"] == 1
                        and result["max_abs_error_after_lock"] <= PHASE_LIMIT)
    return result


async def wake(harness, standby_time=STANDBY_TIME):
    """Cold start to lock, standby for standby_time, wake and run 64 cycles beyond the lock."""
    locked = await cold_start(harness)
    result = {"case": "wake", "period": harness.params.period, "standby_time": standby_time,
              "cold_start_passed": locked["passed"], "lock_cycles": -1, "cal_fail": locked["cal_fail"],
              "max_abs_error_after_lock": None, "passed": False}
    if not locked["passed"]:
        return result

    await harness.write(CTRL, ENABLE | AUTO_RELOCK | STANDBY)
    parked = await harness.until(lambda record: not record["bias_en"], 10 * DIVIDE)
    if parked < 0:
        raise MeasureError("bias_en did not fall after the standby request")
    await harness.cycles(round(standby_time / harness.params.period))
    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    woken = harness.count
    rise = await harness.until(lambda record: record["lock"] or record["cal_fail"], COLD_START_LIMIT)
    if rise >= 0 and harness.last["lock"]:
        await harness.cycles(AFTER_LOCK + 2)

    trace = harness.trace
    cycles = lock_cycles(trace.lock, woken)
    result.update(lock_cycles=cycles, cal_fail=bool(any(trace.cal_fail)),
                  band=trace.band[-1], pairing=trace.pairing[-1])
    if cycles >= 0:
        result["max_abs_error_after_lock"] = error_after_lock(trace.lock, trace.error, woken)
    result["passed"] = (cycles >= 0 and not result["cal_fail"] and result["pairing"] == 1
                        and result["max_abs_error_after_lock"] <= PHASE_LIMIT)
    return result


CASES = {"cold_start": cold_start, "wake": wake}


@cocotb.test()
async def model_case(dut):
    """One case of CASES, named and fed through the environment by run_case()."""
    name = os.environ["ETALON_CASE"]
    params = Params.from_json(Path(os.environ["ETALON_PARAMS"]).read_text())
    vctrl = os.environ.get("ETALON_VCTRL")
    harness = Harness(dut, params, float(vctrl) if vctrl else None)
    result = await CASES[name](harness)
    Path(os.environ["ETALON_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")


# BUILD AND RUN

def build(workdir):
    """Compile et_ctrl for cocotb in workdir/build; returns the runner."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in RTL], hdl_toplevel=TOP,
                 build_dir=Path(workdir) / "build", timescale=("1ps", "1fs"),
                 build_args=["-g2012"], always=True, log_file=Path(workdir) / "build.log")
    return runner


def failed_tests(results):
    """Names of the passed and of the failed test cases in a cocotb results file."""
    try:
        tree = ElementTree.parse(results)
    except (OSError, ElementTree.ParseError) as error:
        raise MeasureError(f"{results}: unreadable results ({error})") from None
    passed, failed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise MeasureError(f"{results}: a test case has no name")
        if case.find("failure") is not None or case.find("error") is not None \
                or case.find("skipped") is not None:
            failed.append(name)
        else:
            passed.append(name)
    return passed, failed


def run_case(case, params, workdir, vctrl=None):
    """Run one case of CASES with the given Params; returns its result dict.

    vctrl is the control voltage that the loop starts from, vmid when None.

    lock_cycles counts reference cycles from the release of reset (cold_start)
    or from the end of the standby request (wake) to the rise of lock, -1 if
    lock never rose.
    """
    if case not in CASES:
        raise ValueError(f"unknown case {case!r}; known: {', '.join(CASES)}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params_file = workdir / f"{case}_params.json"
    result_file = workdir / f"{case}_result.json"
    results_xml = workdir / f"{case}_results.xml"
    for stale in (result_file, results_xml):
        stale.unlink(missing_ok=True)
    params_file.write_text(params.to_json())

    runner = build(workdir)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner.test(test_module="etalon.logicsim", hdl_toplevel=TOP, testcase="model_case",
                build_dir=workdir / "build", test_dir=workdir, results_xml=str(results_xml),
                extra_env={"ETALON_CASE": case, "ETALON_PARAMS": str(params_file),
                           "ETALON_RESULT": str(result_file),
                           "ETALON_VCTRL": "" if vctrl is None else repr(float(vctrl))},
                seed=1, log_file=workdir / f"{case}.log")
    passed, failed = failed_tests(results_xml)
    if failed or not passed or not result_file.exists():
        raise RuntimeError(f"case {case} did not run to its end; see {workdir / (case + '.log')}")
    return json.loads(result_file.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etalon.logicsim")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--params", help="Params JSON; Params.typical(2 ns) when left out")
    parser.add_argument("--out", required=True, help="result JSON")
    parser.add_argument("--workdir", help="build and run folder; beside --out when left out")
    args = parser.parse_args(argv)

    params = Params.from_json(Path(args.params).read_text()) if args.params else Params.typical()
    out = Path(args.out)
    workdir = Path(args.workdir) if args.workdir else out.parent / f"logicsim_{args.case}"
    try:
        result = run_case(args.case, params, workdir)
    except (RuntimeError, MeasureError, OSError) as error:
        print(f"logicsim: {error}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(result, indent=1) + "\n")
    for name in ("lock_cycles", "max_abs_error_after_lock", "cal_fail", "passed"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
