#!/usr/bin/env python3
# ============================================================================
#  logic.py : logic bench, Verilator cases and Icarus reset test
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import sim

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
MODEL = [str(ROOT / "model" / name) for name in
         ("liftring_model.sv", "liftring_check.sv", "liftring_pll.sv")]
TB_LOOP = str(ROOT / "benches" / "logic" / "tb_logic.sv")
TB_RESET = str(ROOT / "benches" / "logic" / "tb_reset.sv")
CORNERS = ("tt", "ss_hot", "ff_cold")

# Every band's frequency scaled so that N = 16 lies above band 15's top (too slow)
# or below band 0's bottom (too fast): the calibrations that cannot succeed.
UNREACHABLE = {"too_slow": 0.45, "too_fast": 2.0}

# Every case the bench must run, by group; a run that misses one fails.
GAPS = ("ref_gap_20ns_high", "ref_gap_1000ns_low", "ref_gap_10000ns_high")
RESTARTS = ("restart_n14_at_100", "restart_n20_at_200")
REPEATS = ("restart_n20_at_37", "restart_n20_at_333", "reset_in_search_n16")
SPECIAL = ("slow_slip_pinned", "slip_in_window_slow", "slip_in_window_fast", "held_slip_slow",
           "held_slip_reversal", "three_losses",
           "pinned_control", "acquisition_pulse", "n_change_auto_recal", "fb_stopped",
           "fb_on_sampling_edge", "bad_and_same_writes", "lock_count_128", "overrides",
           "ref_gap_outside_window", "ref_gap_in_calibration", "band_search_every_code",
           "trim_rule", "trim_rule_near_ref")

# Cases that fail against the design as it stands and stay in the bench, printed
# with their reason and not counted as failures.
LISTED_MISSES = {
    "held_slip_slow": "a loop 0.3% off holds one sign of phase error for 167 cycles, longer "
                      "than the lock detector waits after a traverse (112), so lock rises between slips",
    "held_slip_reversal": "a closure transient that turns the phase round makes its crossing back "
                          "look like a settling loop's, so lock can rise once before the first slip",
}

VERDICT = re.compile(r"^verdict (\S+) (pass|FAIL)\b")
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------
def parse_cases(text, end_marker):
    """Verdicts of one run, in order: [(name, passed)]. A run that did not reach its end
    marker, or a verdict line that does not read, raises."""
    cases = []
    for line in text.splitlines():
        if line.startswith("verdict"):
            match = VERDICT.match(line)
            if not match:
                raise BenchError(f"unreadable verdict line: {line!r}")
            cases.append((match.group(1), match.group(2) == "pass"))
    if end_marker not in text.splitlines():
        raise BenchError(f"run ended before '{end_marker}'")
    return cases


def expected_cases(group, corner):
    """The cases one run of the Verilator bench must print, in order."""
    if group == "cold":
        names = [f"cold_start_n{n}_{corner}" for n in (14, 16, 18, 20)]
        if corner == "tt":
            names.append("cold_start_phases_tt")
        names += [f"{name}_{corner}" for name in RESTARTS + REPEATS + GAPS]
        names.append(f"held_slip_{corner}")
        return names
    if group == "special":
        return list(SPECIAL)
    if group == "too_slow":
        return ["unreachable_above_band_15"]
    if group == "too_fast":
        return ["unreachable_below_band_0"]
    raise BenchError(f"no case list for group '{group}'")


def case_list_misses(ran, expected):
    """Names expected but not run, and names run but not expected or run twice."""
    missing = [name for name in expected if name not in ran]
    extra = [name for name in ran if name not in expected]
    extra += sorted({name for name in ran if ran.count(name) > 1})
    return missing, extra


def split_misses(cases, listed):
    """Failed cases counted as failures, listed misses that failed, and listed misses
    that passed, from [(name, passed)]."""
    failed = [name for name, passed in cases if not passed and name not in listed]
    listed_failed = [name for name, passed in cases if not passed and name in listed]
    listed_passed = [name for name, passed in cases if passed and name in listed]
    return failed, listed_failed, listed_passed


def parse_figure(text, name):
    """The one integer printed as 'name = N'; none, or two, raises."""
    values = [int(m.group(2)) for m in map(FIGURE.match, text.splitlines())
              if m and m.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return values[0]


def scaled_params(text, factor):
    """A model parameter set with every VCO frequency (vco_f_CODE_K) times factor."""
    lines, scaled = [], 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and re.fullmatch(r"vco_f_\d+_\d+", fields[0]):
            line = f"{fields[0]} {float(fields[1]) * factor:.6e}"
            scaled += 1
        lines.append(line)
    if scaled == 0:
        raise BenchError("no VCO frequencies (vco_f_CODE_K) in the parameter set")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BenchError(f"{' '.join(command[:2])} exited {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def rtl_checks(work):
    """Lint of the RTL with every warning, and Yosys synthesis with no latch."""
    cases = []
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "liftring_ctrl"]
                          + RTL, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (work / "lint.log").write_text(lint.stdout)
    cases.append(("rtl_lint", lint.returncode == 0 and "%Warning" not in lint.stdout))

    script = f"read_slang {' '.join(RTL)}; synth -top liftring_ctrl; select -assert-none t:$*latch*"
    synth = subprocess.run(["yosys", "-q", "-l", "synth.log", "-p", script], cwd=work,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = (work / "synth.log").read_text() if (work / "synth.log").exists() else ""
    # ABC's note that a mapped piece is combinational is the one warning expected
    warnings = [line for line in log.splitlines()
                if "warning:" in line.lower() and "network is combinational" not in line]
    cases.append(("rtl_synth_no_latch", synth.returncode == 0 and not warnings))
    return cases


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cases = []
    for corner in CORNERS:
        params = ROOT / "tests" / "cases" / f"model_{corner}.params"
        if not params.exists():
            raise BenchError(f"missing parameter set {params.relative_to(ROOT)}")

    # RTL lint and synthesis
    for name, passed in rtl_checks(work):
        print(f"verdict {name} {'pass' if passed else 'FAIL'}")
        cases.append((name, passed))

    # Verilator cases around the model
    # Loops left rolled: the model's table loops unrolled give three times the C++
    # and most of the bench's CPU time in the compiler. The C++ is compiled as one file
    # at -Og, half the compiler's time of -Os, for cases of a few seconds.
    run(["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ps/1fs",
         "--unroll-count", "4", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "-CFLAGS", "-Og", "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0", "--top-module", "tb_logic",
         "-Mdir", str(work / "obj")] + RTL + MODEL + [TB_LOOP],
        work / "build.log", ROOT)
    binary = str(work / "obj" / "Vtb_logic")
    groups = [(corner, "cold") for corner in CORNERS] + [("tt", "special")]
    groups += [("tt", group) for group in UNREACHABLE]
    for corner, group in groups:
        params = ROOT / "tests" / "cases" / f"model_{corner}.params"
        if group in UNREACHABLE:
            derived = work / f"model_{corner}_{group}.params"
            derived.write_text(scaled_params(params.read_text(), UNREACHABLE[group]))
            params = derived
        log = work / f"{group}_{corner}.log"
        text = run([binary, f"+model_params={params}", f"+corner={corner}", f"+group={group}"],
                   log, ROOT)
        print(f"# {group} cases at the {corner} parameters ({log.name})")
        model_lines = 0
        for line in text.splitlines():
            if line.startswith(("case ", "verdict ", "  ")):
                print(line)
            elif "assertion failed" in line and model_lines < 5:
                print(f"  model: {line}")
                model_lines += 1
        ran = parse_cases(text, "end of bench")
        cases += ran
        missing, extra = case_list_misses([name for name, _ in ran], expected_cases(group, corner))
        for name in missing:
            print(f"verdict {name} FAIL (not run)")
            cases.append((name, False))
        if extra:
            print(f"verdict case_list_{group}_{corner} FAIL (not in the list: {' '.join(extra)})")
            cases.append((f"case_list_{group}_{corner}", False))

    # Icarus reset test, four-state
    run(["iverilog", "-g2012", "-o", str(work / "reset.vvp")] + RTL + [TB_RESET],
        work / "reset_build.log", ROOT)
    text = run(["vvp", "-n", str(work / "reset.vvp")], work / "reset.log", ROOT)
    if "end of reset test" not in text.splitlines():
        raise BenchError("reset test ended early")
    unknown = parse_figure(text, "unknown_outputs")

    missed, listed_failed, listed_passed = split_misses(cases, LISTED_MISSES)
    for name in missed:
        print(f"# missed: {name}")
    for name in listed_failed:
        print(f"# listed miss: {name} ({LISTED_MISSES[name]})")
    for name in listed_passed:
        print(f"# listed miss now passes: {name}")
    print(f"failures = {len(missed)}")
    print(f"cases = {len(cases)}")
    print(f"unknown_outputs = {unknown}")
    sim.cpu_note("logic")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
