import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import linkmeas  # noqa: E402
from linkwaves import WORDS, link_wave  # noqa: E402

WORDS_FILE = ROOT / "bench" / "words.txt"


def figures(text, tmp_path):
    wave = tmp_path / "link.txt"
    wave.write_text(text)
    return linkmeas.measure(linkmeas.read_wave(wave), linkmeas.read_words(WORDS_FILE))


def test_words_file_is_the_bench_sequence():
    assert linkmeas.read_words(WORDS_FILE) == WORDS


def test_clean_run(tmp_path):
    result = figures(link_wave(), tmp_path)
    assert result["errors"] == 0
    assert result["glitches"] == 0
    assert result["latency_ns"] == pytest.approx(2.5, abs=0.02)
    assert result["cycle_ns"] == pytest.approx(8.0, abs=0.02)


def test_latency_counts_from_presentation_not_request(tmp_path):
    result = figures(link_wave(setup=1.0e-9), tmp_path)
    assert result["latency_ns"] == pytest.approx(2.5, abs=0.02)


@pytest.mark.parametrize("early,late", [(3.7e-9, 3.1e-9), (3.1e-9, 3.7e-9)])
def test_worst_word_in_both_orders(tmp_path, early, late):
    result = figures(link_wave(latency={2: early, 12: late}), tmp_path)
    assert result["latency_ns"] == pytest.approx(3.7, abs=0.02)


def test_late_data_out_sets_the_latency(tmp_path):
    result = figures(link_wave(data_late={4: {3: 4.0e-9}}), tmp_path)
    assert result["latency_ns"] == pytest.approx(4.0, abs=0.02)


def test_wrong_word(tmp_path):
    assert figures(link_wave(wrong={5: 0x8}), tmp_path)["errors"] == 1


def test_lost_word(tmp_path):
    assert figures(link_wave(lost={7}), tmp_path)["errors"] >= 1


def test_hang_from_start_counts_sixteen(tmp_path):
    result = figures(link_wave(stop=0), tmp_path)
    assert result["errors"] == 16
    assert "latency_ns" not in result


def test_extra_word(tmp_path):
    result = figures(link_wave(extra={3}), tmp_path)
    assert result["errors"] >= 1


def test_glitch_on_req_out(tmp_path):
    text = link_wave()
    lines = text.splitlines()
    names = lines[0].split()
    column = names.index("rq2")
    # a full-swing pulse on rq2 inside the idle gap after word 0
    rows = [list(map(float, line.split())) for line in lines[1:]]
    for when, value in ((7.0e-9, 0.0), (7.05e-9, 1.2), (7.25e-9, 1.2), (7.3e-9, 0.0)):
        row = next(r for r in rows if r[0] >= when)
        insert = list(row)
        insert[0] = when
        insert[column] = value
        rows.append(insert)
    rows.sort(key=lambda r: r[0])
    patched = lines[0] + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in r) for r in rows) + "\n"
    assert figures(patched, tmp_path)["glitches"] >= 1


def run_script(tmp_path, wave_text, words_text=None):
    wave = tmp_path / "link.txt"
    wave.write_text(wave_text)
    words = WORDS_FILE
    if words_text is not None:
        words = tmp_path / "words.txt"
        words.write_text(words_text)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "linkmeas.py"), str(wave), str(words)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    out = run_script(tmp_path, link_wave())
    assert out.returncode == 0
    assert "errors = 0" in out.stdout


def test_garbled_file_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "link_garbled.txt").read_text()
    assert run_script(tmp_path, text).returncode != 0


def test_missing_column_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "link_no_done.txt").read_text()
    assert run_script(tmp_path, text).returncode != 0


def test_missing_file_fails(tmp_path):
    out = subprocess.run([sys.executable, str(ROOT / "bench" / "linkmeas.py"), str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert out.returncode != 0


def test_short_word_list_fails(tmp_path):
    assert run_script(tmp_path, link_wave(), "0x1\n0x2\n").returncode != 0
