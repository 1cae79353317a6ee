# ============================================================================
# tests/test_decoder_corners.py  table of the decoder bench's extra corners
# ============================================================================

from measure import decoder_corners

GOOD = "bad_cycles = 0\nglitch_mv = 12.5\nwl_from_en_ps = 812\nwl_from_addr_ps = 1410\n"


def run_folder(tmp_path, corner, text):
    folder = tmp_path / corner / "spec" / "decoder" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return tmp_path / corner


def test_figures_are_read_by_name():
    figures = decoder_corners.read_figures("noise\n" + GOOD)
    assert figures == {"bad_cycles": 0, "glitch_mv": 12.5, "wl_from_en_ps": 812, "wl_from_addr_ps": 1410}


def test_clean_run_passes(tmp_path):
    figures, problem = decoder_corners.outcome(run_folder(tmp_path, "ff", GOOD), "ff")
    assert problem is None
    assert decoder_corners.status(figures, problem) == "pass"


def test_bad_cycles_fail(tmp_path):
    text = GOOD.replace("bad_cycles = 0", "bad_cycles = 2")
    figures, problem = decoder_corners.outcome(run_folder(tmp_path, "sf", text), "sf")
    assert decoder_corners.status(figures, problem) == "fail"


def test_missing_output_fails(tmp_path):
    figures, problem = decoder_corners.outcome(tmp_path / "fs", "fs")
    assert figures == {} and problem
    assert decoder_corners.status(figures, problem).startswith("fail")


def test_missing_figure_fails(tmp_path):
    text = GOOD.replace("bad_cycles = 0\n", "")
    figures, problem = decoder_corners.outcome(run_folder(tmp_path, "ff", text), "ff")
    assert "bad_cycles" in problem
    assert decoder_corners.status(figures, problem).startswith("fail")


def test_garbled_figure_fails(tmp_path):
    text = GOOD.replace("= 0", "= zero")
    figures, problem = decoder_corners.outcome(run_folder(tmp_path, "ff", text), "ff")
    assert decoder_corners.status(figures, problem).startswith("fail")


def test_document_lists_every_corner_with_failures():
    results = {"ff": (decoder_corners.read_figures(GOOD), None, 4.2), "sf": ({}, "no post-script output", 0.5)}
    text = decoder_corners.document(results, "signoff/sram16x16.toml", "2026-01-02")
    ff = next(line for line in text.split("\n") if line.startswith("ff "))
    sf = next(line for line in text.split("\n") if line.startswith("sf "))
    assert "812" in ff and "pass" in ff and "4.2" in ff
    assert "none" in sf and "fail: no post-script output" in sf


def test_document_gives_command_and_date():
    results = {"fs": (decoder_corners.read_figures(GOOD), None, 3.0)}
    text = decoder_corners.document(results, "signoff/sram16x16.toml", "2026-01-02")
    assert "2026-01-02" in text
    assert "signoff sim signoff/sram16x16.toml decoder --corner CORNER" in text
    assert "make decoder-corners" in text


def test_bad_cycles_in_either_order_fail():
    good = decoder_corners.read_figures(GOOD)
    bad = dict(good, bad_cycles=1)
    for first, second in ((good, bad), (bad, good)):
        results = {"ff": (first, None, 1.0), "sf": (second, None, 1.0)}
        assert decoder_corners.failed(results) == ["ff" if first is bad else "sf"]


def test_kept_corner_is_read_without_a_run(tmp_path, monkeypatch):
    run_folder(tmp_path, "ff", GOOD)

    def no_run(*_arguments, **_options):
        raise AssertionError("a kept corner must not be rerun")

    monkeypatch.setattr(decoder_corners.subprocess, "Popen", no_run)
    results = decoder_corners.run_corners("signoff/sram16x16.toml", tmp_path, ["ff"], keep=True)
    figures, problem, minutes = results["ff"]
    assert problem is None and figures["wl_from_en_ps"] == 812 and minutes is None
    assert "not recorded" in decoder_corners.document(results, "signoff/sram16x16.toml", "2026-01-02")


def test_failed_run_is_listed(tmp_path, monkeypatch):
    # a run that leaves no output, as when ngspice stops on an error
    monkeypatch.setattr(decoder_corners, "command", lambda *_: ["true"])
    results = decoder_corners.run_corners("signoff/sram16x16.toml", tmp_path, ["sf", "fs"], jobs=2)
    assert list(results) == ["sf", "fs"]
    assert all(problem for _, problem, _ in results.values())
    assert decoder_corners.failed(results) == ["sf", "fs"]
