import os
import re
import shutil
import subprocess
import sys

import pytest

from logic_bench import BenchError, read_figures, without_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
ALL_NAMES = ["errors", "checks", "unknown_outputs"]
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S+", re.M)


def case_text(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


# figure lines

def test_known_figures():
    assert read_figures(case_text("logic_figures.log"), ALL_NAMES) == {
        "errors": 3, "checks": 51063, "unknown_outputs": 7}


def test_only_the_names_asked_for():
    assert read_figures(case_text("logic_figures.log"), ["unknown_outputs"]) == {
        "unknown_outputs": 7}


@pytest.mark.parametrize("case, words", [
    ("logic_missing_figure.log", "no figure line for checks"),
    ("logic_garbled_figure.log", "checks is not a count"),
    ("logic_repeated_figure.log", "errors is printed twice"),
])
def test_bad_figure_lines(case, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        read_figures(case_text(case), ALL_NAMES)


@pytest.mark.parametrize("line", ["errors: 0", "errors = -1", "errors = 0 cycles", "errors ="])
def test_unreadable_line(line):
    with pytest.raises(BenchError):
        read_figures(line + "\nchecks = 60\nunknown_outputs = 0\n", ALL_NAMES)


def test_empty_output():
    with pytest.raises(BenchError, match="no figure line"):
        read_figures("", ALL_NAMES)


def test_figures_taken_out():
    text = without_figures(case_text("logic_figures.log"))
    assert not FIGURE_LINE.search(text)
    assert "FAIL at 66.755 us" in text
    assert "reset test: 10542 output samples" in text


# whole runs on a copy of the sequencer and its testbenches

def project_copy(folder, patch=None, edit=None):
    """Copy what the bench compiles, then apply a patch file or edit one file with (path, old, new)."""
    for part in ["rtl", os.path.join("bench", "logic"), os.path.join("tests", "faults")]:
        shutil.copytree(os.path.join(ROOT, part), folder / part)
    (folder / "tools").mkdir()
    shutil.copy(os.path.join(ROOT, "tools", "logic_bench.py"), folder / "tools")
    if patch:
        subprocess.run(["patch", "-p1", "-i", patch], cwd=folder, check=True, capture_output=True)
    if edit:
        path, old, new = edit
        text = (folder / path).read_text()
        assert text.count(old) == 1
        (folder / path).write_text(text.replace(old, new))
    return folder


def run_bench(folder, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "tools/logic_bench.py", *arguments], cwd=folder,
                            capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout


def figures(stdout):
    found = dict(re.findall(r"(?m)^(\w+) = (\d+)$", stdout))
    return {name: int(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = project_copy(tmp_path_factory.mktemp("clean"))
    return run_bench(folder, "out")


def test_clean_sequencer(clean_run):
    code, stdout = clean_run
    assert code == 0
    assert "FAIL" not in stdout and "UNKNOWN" not in stdout
    found = figures(stdout)
    assert found["errors"] == 0
    assert found["checks"] >= 50
    assert found["unknown_outputs"] == 0
    assert stdout.count("frame at ") == 8
    for name in ALL_NAMES:
        assert len(re.findall(rf"(?m)^{name} = ", stdout)) == 1


def test_a_figure_printed_by_both_testbenches_fails(tmp_path):
    edit = ("bench/logic/jalir_sequencer_reset_tb.sv",
            "        $display(\"unknown_outputs = %0d\", unknown_outputs);\n",
            "        $display(\"unknown_outputs = %0d\", unknown_outputs);\n        $display(\"errors = 0\");\n")
    assert_failed_quietly(*run_bench(project_copy(tmp_path, edit=edit), "out"))


def test_planted_fault(tmp_path):
    folder = project_copy(tmp_path, patch=os.path.join(ROOT, "tests", "faults", "ref_with_rst.patch"))
    code, stdout = run_bench(folder, "out")
    assert code == 0
    assert figures(stdout)["errors"] > 0
    assert "frame cycle 41: ref is 0, the table has 1" in stdout
    assert "REF fell at 41, not after RST rose at 41" in stdout


def test_select_fault(tmp_path):
    folder = project_copy(tmp_path, patch=os.path.join(ROOT, "tests", "faults", "select_gap_late.patch"))
    code, stdout = run_bench(folder, "out")
    assert code == 0
    assert figures(stdout)["errors"] > 0
    assert re.search(r"8 columns, clock \d+, frame cycle 421: sel is 00000000, the table has 00000001", stdout)
    assert "adc_go rose 16 times, 16 of them not in the last cycle of SEL" in stdout

    # the default frame has no gap to misplace
    assert ", default, " not in stdout
    assert stdout.count("frame at ") == 8


def test_integration_window_one_cycle_short(tmp_path):
    edit = ("rtl/jalir_sequencer.sv",
            "(cycle_next >= 10'(RESET_AGAIN) && cycle_next < 10'(INTEGRATE_START))",
            "(cycle_next >= 10'(RESET_AGAIN) && cycle_next < 10'(INTEGRATE_START + 1))")
    code, stdout = run_bench(project_copy(tmp_path, edit=edit), "out")
    assert code == 0
    assert figures(stdout)["errors"] > 0

    # COL falls short by one cycle in 80 of the swing above the dark frame's
    dark_law = float(re.search(r"(?m)^frame at 0 pA: COL \S+ V, law (\S+) V", stdout).group(1))
    misses = re.findall(r"COL is (\S+) V at (\d+) pA, the law gives (\S+) V", stdout)
    assert {current for _, current, _ in misses} == {"1000", "1600"}
    for col, _, law in misses:
        shortfall = (float(law) - float(col)) / (float(law) - dark_law)
        assert shortfall == pytest.approx(1 / 80, rel=0.1)


def test_outputs_without_reset(tmp_path):
    edit = ("rtl/jalir_sequencer.sv",
            "        if (!rst_n)\n            {pd, ref_phase, az, rst, smp, valid, smpr} <= POWERDOWN_PHASES;\n        else\n",
            "")
    code, stdout = run_bench(project_copy(tmp_path, edit=edit), "out")
    assert code == 0
    assert figures(stdout)["unknown_outputs"] > 0


def test_rdr_without_reset(tmp_path):
    edit = ("rtl/jalir_sequencer.sv", "        if (!rst_n)\n            rdr <= 1'b0;\n        else\n", "")
    code, stdout = run_bench(project_copy(tmp_path, edit=edit), "out")
    assert code == 0
    assert figures(stdout)["unknown_outputs"] > 0
    assert "8 columns: rdr is x" in stdout


def test_rdr_on_the_rising_edge(tmp_path):
    edit = ("rtl/jalir_sequencer.sv", "always_ff @(negedge clk or negedge rst_n) begin",
            "always_ff @(posedge clk or negedge rst_n) begin")
    code, stdout = run_bench(project_copy(tmp_path, edit=edit), "out")
    assert code == 0
    assert figures(stdout)["errors"] > 0
    assert "RDR moved off the falling clock edge" in stdout
    # SEL's gated clock lands a delta after clk, so either edge can be the later one in the same time step
    assert re.search(r"RDR moved 0 ns after SEL|SEL moved 0 ns after RDR", stdout)


def test_rst_released_in_the_read(tmp_path):
    # the frame before the RST edge moved: RST low from SMP's fall to PD's rise
    edit = ("rtl/jalir_sequencer.sv", "|| cycle_next >= 10'(HOLD_RESET_START),", ",")
    code, stdout = run_bench(project_copy(tmp_path, edit=edit), "out")
    assert code == 0
    assert figures(stdout)["errors"] > 0
    assert "SMP fell at 420 and RST rose at 430, one cycle later is due" in stdout
    assert "frame cycle 421: rst is 0, the table has 1" in stdout


def test_cds_taken_mid_frame(tmp_path):
    edit = ("rtl/jalir_sequencer.sv", "assign cds_next = cycle_next == '0 ? cds : cds_frame;",
            "assign cds_next = cds;")
    code, stdout = run_bench(project_copy(tmp_path, edit=edit), "out")
    assert code == 0
    assert figures(stdout)["errors"] > 0
    assert ", default, " not in stdout


def test_signal_level_read_first(tmp_path):
    edit = ("rtl/jalir_sequencer.sv", "rdr <= valid && cds_frame && !slot[0];",
            "rdr <= valid && cds_frame && slot[0];")
    code, stdout = run_bench(project_copy(tmp_path, edit=edit), "out")
    assert code == 0
    assert figures(stdout)["errors"] > 0
    assert "column 7: the reset level was not read first" in stdout


def test_reset_sample_opens_with_rst(tmp_path):
    edit = ("rtl/jalir_sequencer.sv", "RESET_SAMPLE_END   = INTEGRATE_START + 1;",
            "RESET_SAMPLE_END   = INTEGRATE_START;")
    code, stdout = run_bench(project_copy(tmp_path, edit=edit), "out")
    assert code == 0
    assert figures(stdout)["errors"] > 0
    assert "SMPR rose at 335 and fell at 340, RST fell at 340" in stdout


@pytest.mark.parametrize("columns, slot_cycles, refusal", [
    (28, 10, None),  # a CDS read of 560 cycles ends at 980
    (29, 10, "leaves no power-down"),  # 580 cycles would end at 1000
    (64, 2, None),
    (1, 1, "SLOT_CYCLES at least 2"),  # a slot needs its gap and one cycle of SEL high
])
def test_read_length_checked_at_elaboration(tmp_path, columns, slot_cycles, refusal):
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "jalir_sequencer", f"-Pjalir_sequencer.N_COLUMNS={columns}",
         f"-Pjalir_sequencer.SLOT_CYCLES={slot_cycles}", "-o", str(tmp_path / "sequencer.vvp"),
         os.path.join(ROOT, "rtl", "jalir_sequencer.sv")],
        capture_output=True, text=True)
    assert (compiled.returncode != 0) == (refusal is not None)
    if refusal:
        assert refusal in compiled.stdout + compiled.stderr


def assert_failed_quietly(code, stdout):
    assert code != 0
    assert not FIGURE_LINE.search(stdout)


def test_compile_failure(tmp_path):
    edit = ("rtl/jalir_sequencer.sv", "endmodule", "endmodul")
    assert_failed_quietly(*run_bench(project_copy(tmp_path, edit=edit), "out"))


def test_stopped_run(tmp_path):
    edit = ("bench/logic/jalir_sequencer_reset_tb.sv", "        $finish;", "        $fatal(1, \"stopped\");")
    assert_failed_quietly(*run_bench(project_copy(tmp_path, edit=edit), "out"))


def test_missing_figure_in_a_run(tmp_path):
    edit = ("bench/logic/jalir_sequencer_reset_tb.sv",
            "        $display(\"unknown_outputs = %0d\", unknown_outputs);\n", "")
    assert_failed_quietly(*run_bench(project_copy(tmp_path, edit=edit), "out"))


def test_no_run_folder(tmp_path):
    code, stdout = run_bench(project_copy(tmp_path))
    assert code == 2
    assert stdout == ""
