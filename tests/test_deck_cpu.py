# =============================================================================
# test_deck_cpu.py               decks' CPU limit reads the process's CPU
# =============================================================================
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import spice  # noqa: E402

BUSY = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n" \
       "time.sleep(30)\n"
IDLE = "import time\ntime.sleep(30)\n"


def spent(script):
    process = subprocess.Popen([sys.executable, "-c", script])
    try:
        time.sleep(1.5)
        return spice.process_cpu(process.pid)
    finally:
        process.kill()
        process.wait()


def test_busy_process_reads_its_cpu_and_an_idle_one_none():
    # a child that spun 0.6 s of CPU then slept, against one that only slept
    busy, idle = spent(BUSY), spent(IDLE)
    assert 0.4 < busy < 1.5
    assert idle < 0.2


def test_gone_process_reads_zero():
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait()
    assert spice.process_cpu(process.pid) == 0.0
