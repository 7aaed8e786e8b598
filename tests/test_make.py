import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make_dry_run(tmp_path, target, *variables):
    return subprocess.run(["make", "-n", f"BUILD={tmp_path / 'build'}", target, *variables], cwd=ROOT,
                          capture_output=True, text=True)


def test_kit_file_graph_has_no_cycle(tmp_path):
    result = make_dry_run(tmp_path, "ibis")
    assert result.returncode == 0, result.stderr
    assert "circular" not in result.stderr.lower()
    for pad in ("out4", "tri30"):
        for corner in ("typ", "slow", "fast"):
            assert f"--pad {pad} --corner {corner}" in result.stdout


def bench_dry_run(tmp_path, pad, corner):
    result = subprocess.run(
        ["make", "-n", f"BUILD={tmp_path / 'build'}", "bench", f"PAD={pad}", f"CORNER={corner}",
         f"NETLIST={tmp_path / 'cells.spice'}", f"HEADER={tmp_path / 'header.spice'}"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if "curvewatch." in line]


def test_bench_builds_only_its_own_folder(tmp_path):
    commands = bench_dry_run(tmp_path, "out4", "slow")
    assert commands
    receiver = [line for line in commands if "curvewatch.receiver " in line]
    assert len(receiver) == 1 and "/ihp-sg13g2/in/slow " in receiver[0]
    # the receiver pad takes the prepared netlist, and the bench's own pad the one it is handed
    assert "netlists/sg13g2_IOPadIn.spice" in receiver[0]
    for line in commands:
        if "curvewatch.config" in line or line in receiver:
            continue
        assert "/ihp-sg13g2/out4/slow" in line, line
        assert "netlists" not in line.split("--netlist")[0], line
        assert "/in/fast" not in line and "/in/typ" not in line, line


def test_gpiov2_bench_builds_its_own_folder_and_the_shared_one(tmp_path):
    commands = [line for line in bench_dry_run(tmp_path, "gpio_slow", "fast") if "curvewatch.config" not in line]
    assert any(" shared " in line and "/sky130/gpiov2_common/fast" in line for line in commands)
    for line in commands:
        assert "/sky130/gpio_slow/fast" in line or "/sky130/gpiov2_common/fast" in line, line
        assert "netlists" not in line, line
        assert "gpio_fast" not in line, line


def test_kit_files_of_both_kits_are_made(tmp_path):
    result = make_dry_run(tmp_path, "ibis")
    assert result.returncode == 0, result.stderr
    for kit, name in (("ihp-sg13g2", "sg13g2_io"), ("sky130", "sky130_gpiov2")):
        assert f"merge --kit {kit} --out {tmp_path / 'build'}/ibis/{name}.ibs" in result.stdout
    for corner in ("typ", "slow", "fast"):
        for name in ("iv.json", "drive.json", "tdr.json", "ac.json"):
            assert result.stdout.count(f"shared --kit sky130 --group gpiov2_common --corner {corner} --result {name} ") \
                == 1


def test_calibration_takes_the_kit_it_is_given(tmp_path):
    for arguments, kit in (([], "ihp-sg13g2"), (["KIT=sky130"], "sky130")):
        result = subprocess.run(["make", "-n", f"BUILD={tmp_path / 'build'}", "tdr-cal", *arguments], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert f"calibrate --kit {kit} --out {tmp_path / 'build'}/tdr_cal/{kit}" in result.stdout


def test_report_of_every_kit_with_cases(tmp_path):
    result = make_dry_run(tmp_path, "report")
    assert result.returncode == 0, result.stderr
    for kit in ("ihp-sg13g2", "sky130"):
        assert f"curvewatch.report --kit {kit} --build {tmp_path / 'build'} --out {tmp_path / 'build'}/report/{kit} " \
            in result.stdout
    assert "--sample" not in result.stdout
    # the sample's report plays its trial file, and the IHP kit, which has no sample, runs whole
    result = make_dry_run(tmp_path, "report", "SAMPLE=ci")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if "curvewatch.report " in line]
    assert [("--sample ci" in line) for line in lines] == [False, True] and "--kit sky130" in lines[1]


def sign_off_runs(tmp_path, target):
    result = make_dry_run(tmp_path, target)
    assert result.returncode == 0, result.stderr
    loops = [line for line in result.stdout.splitlines() if line.startswith("status=0; for name in ")]
    return result.stdout, [line.split(" in ", 1)[1].split(";")[0].split() for line in loops]


def test_ci_test_runs_the_sample_and_the_ihp_kit_whole(tmp_path):
    output, runs = sign_off_runs(tmp_path, "test")
    assert runs == [["sg13g2_io", "sky130_gpiov2_ci"]]
    assert "merge --kit sky130 " in output and " --sample ci " in output
    assert "sky130/gpio_fast/fast" not in output and "sky130/gpiov2_common/slow" not in output
    for step in ("pytest -q -m \"not race\"", "pytest -q -m race", "curvewatch.pending"):
        assert step in output


def test_release_check_runs_both_whole_configurations(tmp_path):
    output, runs = sign_off_runs(tmp_path, "release-check")
    assert runs == [["sg13g2_io", "sky130_gpiov2"]]
    assert "--sample" not in output
    assert "sky130/gpio_fast/fast/candidate.ibs" in output and "curvewatch.report --kit ihp-sg13g2" in output


def build_rules(tmp_path):
    """Every rule of make's database whose target sits in the build folder, with its prerequisites."""
    result = subprocess.run(["make", "-pn", f"BUILD={tmp_path / 'build'}", "ibis"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rules = {}
    for line in result.stdout.splitlines():
        target, _, prerequisites = line.partition(": ")
        if target.startswith(str(tmp_path / "build")) and " " not in target:
            rules[target] = prerequisites.split()
    return rules


def test_pin_levels_of_the_job_module_reach_every_sweep(tmp_path):
    # The shared folders and the receiver pad run on every call and rebuild by their key,
    # which holds the job module (tests/test_shared.py).
    sweeps = {target: prerequisites for target, prerequisites in build_rules(tmp_path).items()
              if target.endswith("/iv.json")}
    keyed = [target for target, prerequisites in sweeps.items() if "FORCE" in prerequisites]
    made = [target for target, prerequisites in sweeps.items() if "FORCE" not in prerequisites]
    assert len(made) >= 12 and all("curvewatch/job.py" in sweeps[target] for target in made)
    assert keyed and all("/gpiov2_common/" in target or "/in/" in target for target in keyed)


def test_each_shared_result_is_a_job_of_its_own(tmp_path):
    rules = build_rules(tmp_path)
    common = f"{tmp_path / 'build'}/sky130/gpiov2_common/fast"
    setting = f"{tmp_path / 'build'}/sky130/gpio_slow/fast"
    assert f"{common}/iv.json" in rules[f"{common}/drive.json"]
    for name in ("iv.json", "tdr.json", "ac.json"):
        assert not any(path.startswith(common) for path in rules[f"{common}/{name}"])
    # a setting's sweeps wait for the shared sweeps alone, and its model for the TDR and AC runs
    assert {f"{common}/iv.json", f"{common}/drive.json"} <= set(rules[f"{setting}/iv.json"])
    assert not {f"{common}/tdr.json", f"{common}/ac.json"} & set(rules[f"{setting}/iv.json"])
    assert {f"{common}/tdr.json", f"{common}/ac.json"} <= set(rules[f"{setting}/model.json"])
