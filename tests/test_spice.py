import pytest

from dromo import corners, spice

DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"


def test_figure_read_from_a_run(tmp_path):
    assert spice.figures(spice.run(DIVIDER, tmp_path), ["half"])["half"] == pytest.approx(0.5)


@pytest.mark.parametrize("deck, text", [
    (DIVIDER.replace("r2 b 0 1k", "r2 b"), "instance line, ignored"),
    (DIVIDER.replace("let half = v(b)", "let half = v(nowhere)"), "nowhere"),
], ids=["malformed_line", "missing_vector"])
def test_broken_deck_fails(tmp_path, deck, text):
    with pytest.raises(spice.NgspiceError, match=text):
        spice.run(deck, tmp_path)


@pytest.mark.parametrize("output", ["", "half = ", "half = 0.5x", "half = nan", "half = 1\nhalf = 2"],
                         ids=["missing", "empty", "garbled", "nan", "twice"])
def test_bad_figure_line_fails(output):
    with pytest.raises(ValueError):
        spice.figures(output, ["half"])


def test_session_answers_and_fails_on_errors(tmp_path):
    with spice.Session(DIVIDER.split(".control")[0] + ".end\n", tmp_path) as session:
        session.send("op")
        assert session.values({"half": "v(b)"})["half"] == pytest.approx(0.5)
        session.send("alter v1 dc = 2\nop")
        assert session.values({"half": "v(b)"})["half"] == pytest.approx(1.0)
        with pytest.raises(spice.NgspiceError):
            session.values({"half": "v(nowhere)"})


def test_corner_header_follows_the_limits():
    text = corners.header("ss_cold")
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp -20" in text and "vdd18=1.62" in text and "gmin=1e-18" in text
    assert "res_typical__cap_typical.spice" in corners.header("tt")


def test_garbled_limits_fail(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nvdd = 0.3\n')
    with pytest.raises(ValueError, match="process"):
        corners.load(broken)
    with pytest.raises(FileNotFoundError):
        corners.load(tmp_path / "none.toml")


def test_an_allowed_mark_is_not_an_error():
    from dromo import ngspice
    printed = ["Warning: singular matrix:  check node xin", "Note: Dynamic gmin stepping completed"]
    assert ngspice.errors(printed) == printed[:1]
    assert ngspice.errors(printed, allowed=("singular matrix",)) == []
    failed = printed + ["Error: The operating point could not be simulated successfully."]
    assert ngspice.errors(failed, allowed=("singular matrix",)) == failed[2:]
