import subprocess

from conftest import REPO


def open_items(pending):
    return subprocess.run(["make", "--no-print-directory", "-s", "open", f"PENDING={pending}"],
                          cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_empty_list_passes(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# Open items of gmc_lpf.\n\n   \n")
    result = open_items(pending)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1:] == ["(none)"]


def test_rows_are_printed_without_comments(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header\nplan:one   first reason\n\nmiss:two   second reason\n")
    result = open_items(pending)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1:] == ["plan:one   first reason", "miss:two   second reason"]


def test_missing_list_fails(tmp_path):
    result = open_items(tmp_path / "pending")
    assert result.returncode != 0
    assert "(none)" not in result.stdout
