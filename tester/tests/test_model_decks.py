"""The model bench's lean block decks measure what their full benches measure: model_sarcmp.sp
holds bench sarcmp's circuit and offset search, model_rngcmp.sp bench rngcmp's circuit and its
threshold search at the 0.6 V common mode, line for line, so that at one corner and mismatch seed
both print the same offset_mv and thr_err_mv (the circuit is the same, so its mismatch draws are)."""
import pathlib

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[2] / "benches"


def circuit(text: str) -> str:
    """From the first .param line to .control: the circuit, without the comment header."""
    lines = text.splitlines(keepends=True)
    first = next(i for i, line in enumerate(lines) if line.startswith(".param"))
    return "".join(lines[first:]).split(".control\n", 1)[0]


def control(text: str) -> str:
    return text.split(".control\n", 1)[1]


def part(text: str, start: str, end: str | None) -> str:
    """The control text from the line that starts with `start` up to the one with `end`."""
    a = text.index(start)
    return text[a:text.index(end, a)] if end else text[a:]


CASES = {
    # lean deck: (full deck, [(start, end) of each part the lean deck keeps, in order])
    "model_sarcmp.sp": ("sarcmp.sp", [("set num_threads=1", "set names = ( p06"),
                                      ("* offset by bisection", None)]),
    "model_rngcmp.sp": ("rngcmp.sp", [("set num_threads=1", "set names = ( p20"),
                                      ("* threshold by bisection at 0.6 V", "* threshold against")]),
}


@pytest.mark.parametrize("lean", sorted(CASES))
def test_lean_deck_is_its_full_bench_cut(lean):
    full_name, parts = CASES[lean]
    full = (BENCHES / full_name).read_text()
    mine = (BENCHES / lean).read_text()
    assert circuit(mine) == circuit(full), f"{lean}: its circuit differs from {full_name}'s"
    kept = "".join(part(control(full), a, b) for a, b in parts)
    tail = "" if kept.rstrip().endswith(".end") else ".endc\n.end\n"
    assert control(mine) == kept + tail, f"{lean}: its control is not {full_name}'s parts"


def test_a_changed_full_bench_is_seen(tmp_path):
    full = (BENCHES / "sarcmp.sp").read_text().replace("set lo = -20e-3", "set lo = -10e-3")
    kept = "".join(part(control(full), a, b) for a, b in CASES["model_sarcmp.sp"][1])
    assert control((BENCHES / "model_sarcmp.sp").read_text()) != kept


def test_a_lean_deck_missing_its_search_fails():
    with pytest.raises(ValueError):
        part("set num_threads=1\n.endc\n", "* offset by bisection", None)
