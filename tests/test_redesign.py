# Style study figures before and after a redesign

import json

import pytest

from erhyst.study import redesign
from erhyst.study.styles import StudyError

LEF = """MACRO erhyst_th22_separate_1
  SIZE 4.8 BY 3.78 ;
END erhyst_th22_separate_1
MACRO erhyst_th22_composite_1
  SIZE 5.76 BY 3.78 ;
END erhyst_th22_composite_1
"""


def figures(set_ps, reset_ps, energy=30.0, pins=None):
    loaded = {"set_ps": set_ps, "reset_ps": reset_ps, "edge_ps": max(set_ps, reset_ps), "energy_fj": energy,
              "capacitance_ff": pins or {"A": 4.0, "B": 5.0}, "orders": []}
    return {"cap": loaded, "inv": loaded, "leakage_pw": 100.0}


def results(tmp_path, separate=(127.0, 143.0), drop=None):
    kinds = {"separate": figures(*separate), "composite": figures(125.0, 137.0),
             "kit": figures(107.0, 184.0), "kit_wired": figures(110.0, 200.0)}
    if drop:
        del kinds[drop]
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"layouts": {"TH22": {"area_um2": 23.587}},
                                "results": {"typ_1p20V_25C": {"TH22": kinds}}}))
    lef = tmp_path / "erhyst.lef"
    lef.write_text(LEF)
    return path, lef


def test_summary_takes_the_cell_areas_from_the_lef(tmp_path):
    path, lef = results(tmp_path)
    found = redesign.summary(path, lef, "run one")
    cells = found["corners"]["typ_1p20V_25C"]["TH22"]
    print(cells)
    assert cells["separate"]["area_um2"] == pytest.approx(18.144)
    assert cells["composite"]["area_um2"] == pytest.approx(21.7728)
    assert cells["kit_wired"]["area_um2"] == 23.587
    assert cells["separate"]["edge_ps"] == 143.0 and found["run"] == "run one"


def test_summary_of_missing_or_garbled_results_fails(tmp_path):
    path, lef = results(tmp_path)
    with pytest.raises(StudyError, match="study results not found"):
        redesign.summary(tmp_path / "absent.json", lef, "run")
    path.write_text("{ not json")
    with pytest.raises(StudyError, match="cannot read the study results"):
        redesign.summary(path, lef, "run")


def test_summary_without_a_circuit_fails(tmp_path):
    path, lef = results(tmp_path, drop="composite")
    with pytest.raises(StudyError, match="without 'composite'"):
        redesign.summary(path, lef, "run")


def test_summary_of_a_cell_missing_from_the_lef_fails(tmp_path):
    path, lef = results(tmp_path)
    lef.write_text(LEF.split("MACRO erhyst_th22_composite_1")[0])
    with pytest.raises(StudyError, match="no MACRO erhyst_th22_composite_1"):
        redesign.summary(path, lef, "run")


def test_compare_gives_both_figures_and_the_ratio_to_the_kit_after(tmp_path):
    path, lef = results(tmp_path)
    before = redesign.summary(path, lef, "before run")
    path, lef = results(tmp_path, separate=(97.0, 150.0))
    after = redesign.summary(path, lef, "after run")
    text = redesign.compare_text(before, after)
    print(text)
    rows = text.split("   * - ")
    separate = next(row for row in rows if row.startswith("TH22\n     - separate"))
    assert "127.0 / 97.0" in separate and "143.0 / 150.0" in separate
    # 150 ps over the kit's 200 ps
    assert "- 0.75\n" in separate
    assert "Before: before run. After: after run." in text


def test_compare_divides_by_the_kit_edge_of_the_later_run(tmp_path):
    path, lef = results(tmp_path)
    before = redesign.summary(path, lef, "run")
    after = json.loads(json.dumps(before))
    after["corners"]["typ_1p20V_25C"]["TH22"]["kit_wired"]["edge_ps"] = 286.0
    separate = next(row for row in redesign.compare_text(before, after).split("   * - ")
                    if row.startswith("TH22\n     - separate"))
    # 143 ps over 286 ps, where the earlier kit edge would give 0.72
    assert "- 0.50\n" in separate


def test_compare_with_a_circuit_missing_after_fails(tmp_path):
    path, lef = results(tmp_path)
    before = redesign.summary(path, lef, "run")
    after = json.loads(json.dumps(before))
    del after["corners"]["typ_1p20V_25C"]["TH22"]["composite"]
    with pytest.raises(StudyError, match="after: no figures of TH22 composite at typ_1p20V_25C"):
        redesign.compare_text(before, after)


def test_compare_of_a_file_that_is_no_summary_fails(tmp_path):
    with pytest.raises(StudyError, match="before: not a study summary"):
        redesign.compare_text({"corners": {}}, {"run": "x", "corners": {}})


def test_command_line_fails_on_a_missing_summary(tmp_path, capsys):
    assert redesign.main(["compare", str(tmp_path / "absent.json"), str(tmp_path / "absent.json"),
                          "--out", str(tmp_path / "table.rst")]) == 2
    assert "study summary not found" in capsys.readouterr().err
