import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import linkmeas  # noqa: E402


def changes(words, bit):
    levels = [word >> bit & 1 for word in words]
    return set(zip(levels, levels[1:]))


def test_every_word_once():
    words = linkmeas.read_words(ROOT / "bench" / "words.txt")
    assert sorted(words) == list(range(16))


@pytest.mark.parametrize("bit", [2, 3])
def test_each_long_bit_sees_every_change(bit):
    words = linkmeas.read_words(ROOT / "bench" / "words.txt")
    assert changes(words, bit) == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_change_check_knows_a_missing_change():
    gray = [0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8]
    assert (1, 0) not in changes(gray, 3)


def test_out_of_range_word_fails(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("\n".join(["0x1"] * 15 + ["0x10"]) + "\n")
    with pytest.raises(linkmeas.MeasureError):
        linkmeas.read_words(path)


def test_garbled_word_fails(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("\n".join(["0x1"] * 15 + ["one"]) + "\n")
    with pytest.raises(linkmeas.MeasureError):
        linkmeas.read_words(path)


def island_words(text):
    for line in text.splitlines():
        if "localparam" in line and "WORDS" in line:
            digits = line.split("'h", 1)[1].split(";", 1)[0].replace("_", "")
            return [int(digit, 16) for digit in digits]
    raise AssertionError("no WORDS localparam in the islands")


def test_island_a_sends_the_bench_sequence():
    text = (ROOT / "tb" / "islands.sv").read_text()
    assert island_words(text) == linkmeas.read_words(ROOT / "bench" / "words.txt")


def test_island_parser_sees_a_swapped_word():
    text = "localparam logic [63:0] WORDS = 64'h3064_fd9a_17e8_2bc5;"
    assert island_words(text) != linkmeas.read_words(ROOT / "bench" / "words.txt")
