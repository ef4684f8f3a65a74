import json
import os
import subprocess
import sys

import pytest

import flowmeas

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "flowmeas.py")

DRC_DB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>ldo_ctrl</top-cell>
 <items>
{items}
 </items>
</report-database>
"""

MARKER = """  <item>
   <category>'m1.2'</category>
   <cell>ldo_ctrl</cell>
   <values>
    <value>edge-pair: (1.0,2.0;1.1,2.0)|(1.0,2.1;1.1,2.1)</value>
   </values>
  </item>"""

TIMING = """Startpoint: run_sync[0]
Path Group: clk
                                     0.113   slack (MET)
worst_setup_slack_ns {setup}
worst_hold_slack_ns {hold}
"""


def write_reports(folder, drc=0, antenna=0, slew=0, markers=0, slow=(147.4383, 0.5911), fast=(149.047, -0.25)):
    route = {
        "detailedroute__route__drc_errors__iter:0": 54,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }
    finish = {
        "finish__timing__drv__max_slew": slew,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__timing__setup__ws": 147.4,
    }
    paths = {name: str(folder / name) for name in ("route.json", "finish.json", "drc.lyrdb", "slow.rpt", "fast.rpt")}
    (folder / "route.json").write_text(json.dumps(route))
    (folder / "finish.json").write_text(json.dumps(finish))
    (folder / "drc.lyrdb").write_text(DRC_DB.format(items="\n".join([MARKER] * markers)))
    (folder / "slow.rpt").write_text(TIMING.format(setup=slow[0], hold=slow[1]))
    (folder / "fast.rpt").write_text(TIMING.format(setup=fast[0], hold=fast[1]))
    return paths


def arguments(paths):
    return [
        "--route-json", paths["route.json"],
        "--finish-json", paths["finish.json"],
        "--drc-db", paths["drc.lyrdb"],
        "--slow", paths["slow.rpt"],
        "--fast", paths["fast.rpt"],
    ]


def run(paths):
    return subprocess.run([sys.executable, SCRIPT, *arguments(paths)], capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_known_answer(tmp_path):
    paths = write_reports(tmp_path, drc=2, antenna=1, slew=3, markers=4)
    result = run(paths)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "violations": 10,
        "slack_slow_ns": pytest.approx(0.5911),
        "slack_fast_ns": pytest.approx(-0.25),
    }


def test_clean_design(tmp_path):
    result = run(write_reports(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == 0


def test_setup_can_be_worst(tmp_path):
    paths = write_reports(tmp_path, slow=(-1.5, 0.2))
    figures_read, _ = flowmeas.measure(*arguments(paths)[1::2])
    assert figures_read["slack_slow_ns"] == pytest.approx(-1.5)


@pytest.mark.parametrize("name", ["route.json", "finish.json", "drc.lyrdb", "slow.rpt", "fast.rpt"])
def test_missing_report_fails(tmp_path, name):
    paths = write_reports(tmp_path)
    os.remove(paths[name])
    result = run(paths)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize(
    "name, text",
    [
        ("route.json", '{"detailedroute__route__drc_errors": 0'),
        ("route.json", '{"detailedroute__route__drc_errors": "none", "detailedroute__antenna__violating__nets": 0}'),
        ("finish.json", '{"finish__timing__drv__max_slew": 0}'),
        ("finish.json", '{"finish__timing__drv__max_slew": -1, "finish__timing__drv__max_cap": 0,'
                        ' "finish__timing__drv__max_fanout": 0}'),
        ("drc.lyrdb", "<report-database><items><item>"),
        ("drc.lyrdb", "<report-database></report-database>"),
        ("slow.rpt", "worst_setup_slack_ns 1.0\nworst_hold_slack_ns nan\n"),
        ("slow.rpt", "worst_setup_slack_ns 1.0\n"),
        ("fast.rpt", "worst_setup_slack_ns 1e+30\nworst_hold_slack_ns 0.2\n"),
        ("fast.rpt", "worst_setup_slack_ns 1.0\nworst_hold_slack_ns 0.2.1\n"),
        ("fast.rpt", ""),
    ],
)
def test_garbled_report_fails(tmp_path, name, text):
    paths = write_reports(tmp_path)
    with open(paths[name], "w") as file:
        file.write(text)
    result = run(paths)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "flowmeas:" in result.stderr
