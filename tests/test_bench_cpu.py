import subprocess
import sys
import time

import pytest

from tools import bench_cpu


def test_summary_adds_runs_of_one_bench():
    rows = [("lobmix", "cg", "tt_hirange_1", 120.0), ("lobmix", "cg", "ss_cold_hirange_1", 60.0),
            ("lobmix", "p1db", "tt_hirange_0", 30.0)]
    table = bench_cpu.summary(rows)
    assert table[("lobmix", "cg")] == pytest.approx((3.0, 2))
    assert table[("lobmix", "p1db")] == pytest.approx((0.5, 1))


def test_charge_needs_a_bench_run_folder():
    assert bench_cpu.charge("/x/build/signoff/lobmix/spec/cg/tt_hirange_1", "/x") == ("lobmix", "cg", "tt_hirange_1")
    assert bench_cpu.charge("/x/build/signoff/lobmix/drc", "/x") is None
    assert bench_cpu.charge("/y/build/signoff/lobmix/spec/cg/tt_hirange_1", "/x") is None


def test_garbled_samples_fail(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("config bench run cpu_s\nlobmix cg 12.0\n")
    with pytest.raises(ValueError):
        bench_cpu.read_samples(path)
    path.write_text("bench cpu\n")
    with pytest.raises(ValueError):
        bench_cpu.read_samples(path)
    assert bench_cpu.main(["report", str(tmp_path / "missing.txt")]) == 1


def test_watch_charges_a_busy_process(tmp_path):
    folder = tmp_path / "build" / "signoff" / "demo" / "spec" / "busy" / "tt"
    folder.mkdir(parents=True)
    out = tmp_path / "cpu.txt"
    stop = tmp_path / "stop"
    worker = subprocess.Popen([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 1.5: pass"],
                              cwd=folder)
    watcher = subprocess.Popen([sys.executable, "-m", "tools.bench_cpu", "watch", str(out), "--interval", "0.2",
                                "--stop-file", str(stop), "--root", str(tmp_path)])
    worker.wait(timeout=60)
    time.sleep(0.5)
    stop.touch()
    watcher.wait(timeout=60)
    rows = bench_cpu.read_samples(out)
    assert [row[:3] for row in rows] == [("demo", "busy", "tt")]
    assert 1.0 < rows[0][3] < 2.5
