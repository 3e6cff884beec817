"""Bench progress follower tests"""

import io
import os

from measure import follow


def test_follow_prints_whole_lines_as_they_arrive(tmp_path):
    print("follow: lines of a growing command log are printed once each, a partial line only when whole")
    run = tmp_path / "spec" / "rectifier" / "tt"
    run.mkdir(parents=True)
    log = run / "command.log"
    log.write_text("running rectifier\nrectifier: cycle 1 done")
    steps = iter([True, True, False])
    writes = iter(["\nrectifier: cycle 2 done, 10 s CPU\n", "pce_pct = 95.4\n"])

    def alive():
        still = next(steps)
        with open(log, "a") as handle:
            handle.write(next(writes, ""))
        return still

    out = io.StringIO()
    follow.follow(str(tmp_path), alive, out=out, poll_s=0)
    assert out.getvalue().splitlines() == ["running rectifier", "rectifier: cycle 1 done",
                                           "rectifier: cycle 2 done, 10 s CPU", "pce_pct = 95.4"]


def test_follow_waits_for_a_log_that_is_not_there_yet(tmp_path):
    print("follow: a folder with no log yet prints nothing and still ends with the process")
    out = io.StringIO()
    follow.follow(str(tmp_path / "missing"), lambda: False, out=out, poll_s=0)
    assert out.getvalue() == ""


def test_running_own_process_and_a_missing_one():
    print("follow: this process runs, a pid past the kernel's limit does not")
    assert follow.running(os.getpid())
    assert not follow.running(2 ** 31 - 1)


def test_main_rejects_bad_arguments(capsys):
    print("follow: a missing or garbled pid is a usage error")
    assert follow.main(["build/typ"]) == 2
    assert follow.main(["build/typ", "12x"]) == 2
