import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sim import datasheet
from sim.datasheet import corner_of, limit_text

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
IMAGES = ("tuning_tt.png", "tuning_ss.png", "tuning_ff.png", "lock_tt.png", "phase_noise_tt.png", "layout.png")


@pytest.fixture
def spec(tmp_path):
    """Copies of the three spec folders, which a test may change."""
    folders = {}
    for name in ("pll", "crossings", "passives"):
        folders[name] = tmp_path / name
        shutil.copytree(CASES / f"datasheet_{name}", folders[name])
    return folders


def generate(spec, tmp_path, template=CASES / "datasheet_template.md", extra=()):
    output = tmp_path / "out" / "datasheet.md"
    output.parent.mkdir(exist_ok=True)
    status = datasheet.main([str(spec["pll"]), str(spec["crossings"]), str(spec["passives"]), "--template", str(template),
                             "--output", str(output), *extra])
    return status, output


def results(text):
    """Cells of the results table by row text."""
    lines = text.split("| Row | Min |")[1].splitlines()[2:]
    found = {}
    for line in lines:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = dict(zip(("min", "typ", "max", "limit", "unit", "corners", "source", "run", "status"),
                                   cells[1:]))
    return found


def fails(spec, tmp_path, capsys, words, **template):
    status, output = generate(spec, tmp_path, **template)
    assert status == 1
    assert words in capsys.readouterr().err
    assert not output.exists()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


OUTPUT_LOW = "Lowest output frequency, slowest band at the low end of the control window"
OUTPUT_HIGH = "Highest output frequency, fastest band at the high end of the control window"
BANDWIDTH = ("Open-loop unity-gain frequency, every band and divide ratio, with the nominal pump and with each mismatch "
             "seed's pump")
MARGIN = ("Phase margin at the unity-gain frequency, every band and divide ratio, with the nominal pump and with each "
          "mismatch seed's pump")
SPUR = "Reference spur at 8.0 GHz, detector and pump with mismatch, this corner's VCO gain"
COLD_START = "Cold start from reset release until calibration is done and the phase error stays within 20 ps"
VIOLATIONS = "Routing violations after the kit's stock OpenROAD flow"
PLL_RUN = "`signoff run signoff/pll.toml`"
CROSSINGS_RUN = "`signoff run signoff/crossings.toml`"
PASSIVES_RUN = "`signoff run signoff/passives.toml`"


# MIN, TYP AND MAX
def test_extremes_come_from_either_configuration(spec, tmp_path):
    status, output = generate(spec, tmp_path)
    table = results(output.read_text())

    assert status == 0
    # Least and greatest both at crossings, the greatest listed first there
    assert [table[OUTPUT_LOW][key] for key in ("min", "typ", "max")] == ["2.9164", "3.668", "4.9907"]
    # Least at crossings, greatest at ff
    assert [table[OUTPUT_HIGH][key] for key in ("min", "typ", "max")] == ["8.8955", "10.961", "11.307"]
    # Least at ff, greatest at slow_hot
    assert [table[MARGIN][key] for key in ("min", "typ", "max")] == ["61.9", "63.5", "66.831"]
    assert [table[SPUR][key] for key in ("min", "typ", "max")] == ["-55.9", "-55.4", "-54"]


def test_several_values_at_tt_give_a_typical_range(spec, tmp_path):
    _, output = generate(spec, tmp_path)
    row = results(output.read_text())[BANDWIDTH]

    # tt lists 11.97 before 9.0
    assert (row["min"], row["typ"], row["max"]) == ("7.2496", "9 to 11.97", "12.13")


def test_order_of_values_does_not_matter(spec, tmp_path):
    _, output = generate(spec, tmp_path)
    forward = results(output.read_text())
    for folder in spec.values():
        header, *lines = (folder / "values.csv").read_text().splitlines()
        (folder / "values.csv").write_text("\n".join([header, *reversed(lines)]) + "\n")

    status, output = generate(spec, tmp_path)

    assert status == 0
    assert results(output.read_text()) == forward


def test_corners_follow_the_limits_files(spec, tmp_path):
    _, output = generate(spec, tmp_path)
    text = output.read_text()
    table = results(text)

    assert table[OUTPUT_LOW]["corners"] == ("tt, ss, ff, slow_hot, fast_hot_low, slow_cold_passives_low, "
                                           "fast_hot_passives_high")
    assert f"| slow_hot | ss | 0.665 | 125 | x1.2 | 0.15 | 20 mV, 10 seeds | {CROSSINGS_RUN} |" in text
    assert f"| ss | ss | 0.665 | -40 | x1.2 | 0.15 | 20 mV, 10 seeds | {PLL_RUN} |" in text


# NOT MEASURED
def test_row_without_values_shows_not_measured(spec, tmp_path):
    _, output = generate(spec, tmp_path)
    row = results(output.read_text())[VIOLATIONS]

    assert (row["min"], row["typ"], row["max"]) == ("not measured",) * 3
    assert row["corners"] == "none"
    assert row["status"] == "not measured"


def test_row_missing_from_one_run_says_so(spec, tmp_path):
    _, output = generate(spec, tmp_path)
    row = results(output.read_text())[COLD_START]

    assert (row["min"], row["typ"], row["max"]) == ("1.674", "1.818", "1.85")
    assert row["corners"] == "tt, ss, ff, slow_cold_passives_low, fast_hot_passives_high"
    assert row["status"] == "pll: met on the schematic; crossings: not measured; passives: met on the schematic"


# SOURCE, RUN AND STATUS
def test_source_run_and_status(spec, tmp_path):
    _, output = generate(spec, tmp_path)
    table = results(output.read_text())

    assert table[BANDWIDTH]["source"] == "model"
    assert table[BANDWIDTH]["run"] == f"model bench, {PLL_RUN}, {CROSSINGS_RUN} and {PASSIVES_RUN}"
    assert table[SPUR]["source"] == "schematic"
    assert table[SPUR]["run"] == f"spur bench, {PLL_RUN}"
    assert table["Unknown outputs after reset in Icarus"]["source"] == "RTL on the model"
    assert table["Phase wander of the transistor loop over its last ten reference cycles"]["status"] == \
        "missed on the schematic"
    assert table["Relock after 20 us of standby, stretch"]["status"] == "met on the schematic (stretch)"
    assert table[BANDWIDTH]["limit"] == "at least 6, at most 14"


def test_first_line_names_generator_and_runs(spec, tmp_path):
    _, output = generate(spec, tmp_path)
    first, blank, title = output.read_text().splitlines()[:3]

    assert first.startswith("Generated by `python3 -m sim.datasheet` from doc/datasheet_template.md")
    assert PLL_RUN in first and CROSSINGS_RUN in first
    assert (blank, title) == ("", "# Datasheet case")


def test_first_line_names_the_run_given(spec, tmp_path):
    _, output = generate(spec, tmp_path, extra=("--run", "the clean-clone run on commit abc1234"))
    first = output.read_text().splitlines()[0]

    assert first.endswith("in the clean-clone run on commit abc1234; edit the template, not this file.")
    assert str(spec["pll"]) not in first


def test_project_template_fills(spec, tmp_path):
    (tmp_path / "out").mkdir()
    for name in IMAGES:
        (tmp_path / "out" / name).write_bytes(b"")

    status, output = generate(spec, tmp_path, template=ROOT / "doc" / "datasheet_template.md")
    text = output.read_text()

    assert status == 0
    assert "{{" not in text
    assert len(results(text)) == 22
    for name in IMAGES:
        assert f"]({name})" in text


# FAILURES
def test_missing_table_fails(spec, tmp_path, capsys):
    (spec["crossings"] / "table.md").unlink()
    fails(spec, tmp_path, capsys, "table.md: missing")


def test_missing_values_fail(spec, tmp_path, capsys):
    (spec["pll"] / "values.csv").unlink()
    fails(spec, tmp_path, capsys, "values.csv: missing")


def test_missing_folder_fails(spec, tmp_path, capsys):
    shutil.rmtree(spec["pll"])
    fails(spec, tmp_path, capsys, "missing (signoff run signoff/pll.toml writes it)")


def test_garbled_value_fails(spec, tmp_path, capsys):
    edit(spec["pll"] / "values.csv", "phase_margin,ss,63.8,", "phase_margin,ss,63.8x,")
    fails(spec, tmp_path, capsys, "values.csv:21: value '63.8x' is not a finite number")


def test_short_csv_line_fails(spec, tmp_path, capsys):
    edit(spec["crossings"] / "values.csv", "relock,slow_hot,46.0,ns,schematic", "relock,slow_hot,46.0")
    fails(spec, tmp_path, capsys, "3 fields, not 5")


def test_unknown_row_fails(spec, tmp_path, capsys):
    with open(spec["pll"] / "values.csv", "a") as stream:
        stream.write("lock_time,tt,1.0,us,schematic\n")
    fails(spec, tmp_path, capsys, "row lock_time is not in table.md")


def test_row_of_the_other_configuration_fails(spec, tmp_path, capsys):
    with open(spec["crossings"] / "values.csv", "a") as stream:
        stream.write("power,slow_hot,3.1,mW,schematic\n")
    fails(spec, tmp_path, capsys, "row power is not in table.md")


def test_unknown_corner_fails(spec, tmp_path, capsys):
    edit(spec["crossings"] / "values.csv", "relock,slow_hot,", "relock,tt,")
    fails(spec, tmp_path, capsys, "'tt' is at none of the corners slow_hot, fast_hot_low")


def test_garbled_table_line_fails(spec, tmp_path, capsys):
    edit(spec["pll"] / "table.md", "| at most 15 | 3.06 | mW |", "| at most 15 | 3.06 mW |")
    fails(spec, tmp_path, capsys, "not a table line of eight cells")


def test_table_and_values_of_different_runs_fail(spec, tmp_path, capsys):
    edit(spec["pll"] / "values.csv", "reference_spur,ff,-55.9,", "reference_spur,ff,-56.9,")
    fails(spec, tmp_path, capsys, "row reference_spur spans -56.9 to -54 in values.csv and -55.9 to -54 in table.md")


def test_values_of_a_row_not_measured_fail(spec, tmp_path, capsys):
    with open(spec["crossings"] / "values.csv", "a") as stream:
        stream.write("cold_start,slow_hot,1.998,us,schematic\n")
    fails(spec, tmp_path, capsys, "row cold_start is not measured in table.md and has values in values.csv")


def test_row_missing_from_table_fails(spec, tmp_path, capsys):
    lines = (spec["crossings"] / "table.md").read_text().splitlines()
    (spec["crossings"] / "table.md").write_text("\n".join(line for line in lines if "Relock" not in line) + "\n")
    fails(spec, tmp_path, capsys, "no line for the rows relock")


def test_other_limit_fails(spec, tmp_path, capsys):
    edit(spec["crossings"] / "table.md", "| at most 4.5 |", "| at most 5 |")
    fails(spec, tmp_path, capsys, "row random_jitter reads 'at most 5'")


def test_unfilled_placeholder_fails(spec, tmp_path, capsys):
    template = tmp_path / "template.md"
    template.write_text((CASES / "datasheet_template.md").read_text() + "\n{{PLOTS}}\n")
    fails(spec, tmp_path, capsys, "placeholders left unfilled: {{PLOTS}}", template=template)


def test_template_without_a_table_fails(spec, tmp_path, capsys):
    template = tmp_path / "template.md"
    template.write_text((CASES / "datasheet_template.md").read_text().replace("{{RESULTS}}", ""))
    fails(spec, tmp_path, capsys, "{{RESULTS}} 0 times", template=template)


def test_missing_image_fails(spec, tmp_path, capsys):
    template = tmp_path / "template.md"
    template.write_text((CASES / "datasheet_template.md").read_text() + "\n![Layout](layout.png)\n")
    fails(spec, tmp_path, capsys, "images missing beside the datasheet", template=template)


def test_command_exits_one_on_a_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sim.datasheet", str(tmp_path / "none"), str(tmp_path / "none"),
                           str(tmp_path / "none"),
                           "--output", str(tmp_path / "datasheet.md")], cwd=ROOT, capture_output=True, text=True)

    assert done.returncode == 1
    assert "datasheet:" in done.stderr and "missing" in done.stderr


# PARTS
def test_corner_of_a_place():
    assert corner_of("tt") == "tt"
    assert corner_of("slow_hot vdd=0.7 sample 3") == "slow_hot"
    assert corner_of("ss, 3sigma of 10 samples") == "ss"


def test_limit_text_as_signoff_prints_it():
    assert limit_text({"min": 6, "max": 14}) == "at least 6, at most 14"
    assert limit_text({"max": -32}) == "at most -32"
    assert limit_text({"min": 2.0}) == "at least 2"
    assert limit_text({}) == "no limit"
