# ---------------------------------------------------------------------------
# test_trim.py  trim-code search on known offset laws
# ---------------------------------------------------------------------------
import pytest

from milbridge import trim

STEP_MV = 0.645


def law(untrimmed_mv, direction=-1, step=STEP_MV):
    """Offset against code: the untrimmed value at code 16, one step a code."""
    return lambda code: untrimmed_mv + direction * step * (code - trim.CENTRE)


def best_by_scan(measure):
    return min(range(trim.CODES), key=lambda code: abs(measure(code)))


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("untrimmed", [3.1, -2.2, 0.1, -9.0, 9.6])
@pytest.mark.parametrize("direction", [-1, 1])
def test_finds_nearest_code(untrimmed, direction):
    measure = law(untrimmed, direction)
    code, seen = trim.search(measure)
    assert code == best_by_scan(measure)
    assert abs(seen[code]) <= STEP_MV / 2 + 1e-9
    assert len(seen) <= 7


def test_known_code_falling_law():
    # +3.1 mV at code 16 falls 0.645 mV a code: zero at 16 + 4.81, so code 21
    code, _ = trim.search(law(3.1, -1))
    assert code == 21


def test_known_code_rising_law():
    # the same offset on a rising law needs the other side: code 11
    code, _ = trim.search(law(3.1, 1))
    assert code == 11


def test_out_of_span_takes_nearer_end():
    assert trim.search(law(25.0, -1))[0] == 31
    assert trim.search(law(-25.0, -1))[0] == 0
    assert trim.search(law(25.0, 1))[0] == 0


def test_non_uniform_law():
    steps = [0.6 + 0.1 * (code % 3) for code in range(trim.CODES)]
    levels = [4.0 - sum(steps[:code]) for code in range(trim.CODES)]
    code, _ = trim.search(lambda k: levels[k])
    assert code == best_by_scan(lambda k: levels[k])


def test_bits_msb_first():
    assert trim.bits_of(16) == [1, 0, 0, 0, 0]
    assert trim.bits_of(1) == [0, 0, 0, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.bits_of(32)


def test_code_sources_drive_pins():
    text = trim.code_sources(16, "1.2")
    assert "vt4 ts4 0 1.2" in text
    assert "vt0 ts0 0 0" in text
    assert "vt3 ts3 0 0" in text


# ---------------------------------------------------------------- refusals

def test_nan_offset_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: float("nan"))


def test_missing_offset_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None)


def test_parse_good_output():
    text = "Doing analysis\noffset_0_mv = -1.25e+00\noffset_1_mv = 3.5\n"
    assert trim.parse_offsets(text, 2) == [-1.25, 3.5]


@pytest.mark.parametrize("text", [
    "",                                          # nothing printed
    "offset_0_mv = \n",                          # empty value
    "offset_0_mv = 1.2.3\n",                     # garbled number
    "offset_0_mv = nan\n",                       # not finite
    "Error: no such vector v(vout)\noffset_0_mv = 1.0\n",
    "doAnalyses: TRAN:  Timestep too small\noffset_0_mv = 1.0\n",
])
def test_parse_bad_output(text):
    with pytest.raises(trim.TrimError):
        trim.parse_offsets(text, 1)


def test_second_offset_missing():
    with pytest.raises(trim.TrimError, match="offset_1_mv"):
        trim.parse_offsets("offset_0_mv = 1.0\n", 2)


def test_bench_needs_signoff():
    with pytest.raises(trim.TrimError, match="not set"):
        trim.Bench({})


class FakeBench:
    def __init__(self, measure, drift_mv):
        self.measure, self.drift_mv = measure, drift_mv

    def offset(self, code):
        return self.measure(code)

    def run(self, code, temps):
        return [self.measure(code) + self.drift_mv * (temp - 27) / 105 for temp in temps]


def test_figures_span_step_drift():
    result = trim.figures(FakeBench(law(2.0, -1), drift_mv=0.21))
    assert result["span_mv"] == pytest.approx(31 * STEP_MV)
    assert result["step_mv"] == pytest.approx(STEP_MV)
    assert result["offset_untrimmed_mv"] == pytest.approx(2.0)
    assert result["drift_uv_per_c"] == pytest.approx(2.0)
    assert abs(result["offset_trimmed_mv"]) <= STEP_MV / 2


# ---------------------------------------------------------------- step retries

class ScriptedBench(trim.Bench):
    """A Bench whose ngspice runs return the given texts in turn."""

    def __init__(self, folder, texts):
        super().__init__({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                          "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2",
                          "PDK_ROOT": "/nonexistent"})
        self.texts = list(texts)
        self.decks = []

    def _spiceinit(self):
        pass

    def simulate(self, name):
        self.decks.append((self.folder / f"{name}.sp").read_text())
        return self.texts.pop(0)


STOPPED = 'doAnalyses: TRAN:  Timestep too small; trouble with node "vref"\n'


def test_stopped_deck_is_run_again_with_a_shorter_step(tmp_path):
    bench = ScriptedBench(tmp_path, [STOPPED, "offset_0_mv = 0.25\n"])
    assert bench.run(16) == [0.25]
    assert "tran 1u 800u" in bench.decks[0]
    assert "tran 0.5u 800u" in bench.decks[1]


def test_deck_stopping_at_every_step_fails(tmp_path):
    bench = ScriptedBench(tmp_path, [STOPPED] * len(trim.STEPS))
    with pytest.raises(trim.TrimError, match="every step"):
        bench.run(16)
    assert len(bench.decks) == len(trim.STEPS)


def test_other_errors_are_not_retried(tmp_path):
    bench = ScriptedBench(tmp_path, ["Error: singular matrix\n", "offset_0_mv = 0.25\n"])
    with pytest.raises(trim.TrimError, match="reported an error"):
        bench.run(16)
    assert len(bench.decks) == 1
