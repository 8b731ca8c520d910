"""Bad inputs of `rungclamp layout`, `devices`, `widths`, `crosscheck`, `footer-point`, `footer-delay`, `second-check`, `held-state`, `characterise`, `step-check` and `parity-chain` exit non-zero and leave nothing behind."""

import argparse
import tempfile
from pathlib import Path

from common import finish, run

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "crosscheck"


def files_under(folder):
    folder = Path(folder)
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def expect_failure(command, words, work, before):
    result = run(command)
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    if result.returncode == 0:
        raise RuntimeError(f"exited 0: {' '.join(command)}")
    # a usage error (exit 2) is followed by the usage text
    if result.returncode == 2 and len(lines) > 1 and lines[1].startswith("usage:"):
        lines = lines[:1]
    if len(lines) != 1:
        raise RuntimeError(f"stderr has {len(lines)} lines, expected one: {result.stderr!r}")
    for word in words:
        if word not in lines[0]:
            raise RuntimeError(f"stderr {lines[0]!r} does not say {word!r}")
    after = files_under(work)
    if after != before:
        raise RuntimeError(f"files changed: {sorted(set(after) ^ set(before))}")
    return lines[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tool", required=True, help="rungclamp")
    parser.add_argument("--test-tool", required=True, help="rungclamp over the test cells")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="cli_errors_") as work:
        blocker = Path(work) / "plain_file"
        blocker.write_text("a regular file in the way of --out\n")
        out = str(Path(work) / "out")
        limits = str(Path(__file__).resolve().parents[2] / "signoff" / "rung_clamp.limits.toml")
        cells = str(Path(__file__).resolve().parents[2] / "cells")
        before = files_under(work)

        cases = {
            "unknown cell": ([args.tool, "layout", "no_such_cell", "--out", out], ["unknown cell", "no_such_cell"]),
            "unknown cell among known ones": (
                [args.test_tool, "layout", "test_inv", "no_such_cell", "--out", out], ["unknown cell"]),
            "kit nokit": ([args.test_tool, "layout", "test_inv", "--out", out, "--kit", "nokit"], ["unknown kit", "nokit"]),
            "kit nokit, every cell": ([args.tool, "layout", "--all", "--out", out, "--kit", "nokit"], ["nokit"]),
            "kit nokit, dump": ([args.test_tool, "dump", "test_inv", "--kit", "nokit"], ["nokit"]),
            "out under a regular file": (
                [args.test_tool, "layout", "test_inv", "--out", str(blocker / "out")], ["cannot create folder"]),
            "pre-check failure": (
                [args.test_tool, "layout", "bad_spacing", "--out", out], ["bad_spacing", "poly", "spacing", "0.210"]),
            "pre-check failure after a good cell": (
                [args.test_tool, "layout", "test_inv", "bad_spacing", "--out", out], ["bad_spacing"]),
            "devices without a cells folder": (
                [args.tool, "devices", "--limits", limits, "--cells", str(Path(work) / "none"), "--out", out,
                 "--doc", str(Path(out) / "device_bins.md"), "--commit", "e218539"], ["none", "no such folder"]),
            "devices without a limits file": (
                [args.tool, "devices", "--limits", str(Path(work) / "none.toml"), "--cells", cells, "--out", out,
                 "--doc", str(Path(out) / "device_bins.md"), "--commit", "e218539"], ["none.toml"]),
            "devices with PDK nokit": (
                ["env", "PDK=nokit", args.tool, "devices", "--limits", limits, "--cells", cells, "--out", out,
                 "--doc", str(Path(out) / "device_bins.md"), "--commit", "e218539"], ["PDK is nokit", "sky130A"]),
            "devices without a commit": (
                [args.tool, "devices", "--limits", limits, "--cells", cells, "--out", out,
                 "--doc", str(Path(out) / "device_bins.md")], ["missing --commit"]),
            "devices with an empty commit": (
                [args.tool, "devices", "--limits", limits, "--cells", cells, "--out", out,
                 "--doc", str(Path(out) / "device_bins.md"), "--commit", ""], ["no commit to name the run"]),
            "widths at a corner the limits file lacks": (
                [args.tool, "widths", "--limits", limits, "--corner", "nocorner", "--out", out, "--cells", cells],
                ["no corner nocorner"]),
        }
        checked = [args.tool, "crosscheck", "--netlist", str(CASES / "footed.spice"),
                   "--bench-netlist", str(CASES / "bench_cells.spice"),
                   "--limits", str(ROOT / "signoff" / "rung_clamp.limits.toml"), "--out", out]
        crosscheck = checked + ["--kit-netlist", str(CASES / "kit_inv_1.spice"), "--state", "sleep_a1"]
        cases.update({
            "crosscheck, missing bench log": (
                crosscheck + ["--corner", "ss", "--bench-log", str(Path(work) / "absent.log")],
                ["cannot read the bench log"]),
            "crosscheck, garbled bench log": (
                crosscheck + ["--corner", "ss", "--bench-log", str(CASES / "bench_garbled.txt")], ["is not a number"]),
            "crosscheck, unknown corner": (
                crosscheck + ["--corner", "hot", "--bench-log", str(CASES / "bench_ss.txt")], ["no corner hot"]),
            "crosscheck without a kit netlist": (
                checked + ["--state", "kit_a0", "--corner", "ss", "--bench-log", str(CASES / "bench_ss.txt")],
                ["missing --kit-netlist"]),
            "crosscheck, missing kit netlist": (
                checked + ["--state", "kit_a0", "--corner", "ss", "--bench-log", str(CASES / "bench_ss.txt"),
                           "--kit-netlist", str(Path(work) / "absent.spice")], ["absent.spice"]),
            "crosscheck, kit state missing from the log": (
                checked + ["--state", "kit_a1", "--corner", "ss", "--bench-log", str(CASES / "bench_no_kit_state.txt"),
                           "--kit-netlist", str(CASES / "kit_inv_1.spice")], ["no figure inv_1_a1_pw"]),
        })
        gated = str(ROOT / "tests" / "cases" / "footer" / "gated.spice")
        footer = [args.tool, "footer-point", "gated", "--limits", limits, "--out", out]
        cases.update({
            "footer-point without a corner": (footer + ["--netlist", gated], ["missing --corner"]),
            "footer-point with a negative slew": (
                footer + ["--netlist", gated, "--corner", "tt", "--slew-ps", "-50"], ["--slew-ps needs a positive"]),
            "footer-point with a missing netlist": (
                footer + ["--netlist", str(Path(work) / "absent.spice"), "--corner", "tt"], ["absent.spice"]),
            "footer-point on a cell with no sleep device": (
                [args.tool, "footer-point", "ungated", "--limits", limits, "--out", out, "--corner", "tt",
                 "--netlist", str(ROOT / "tests" / "cases" / "footer" / "ungated.spice")], ["has no sleep device"]),
        })
        schematic = str(ROOT / "cells" / "rc_xor2f_1" / "rc_xor2f_1.spice")
        chain = [args.tool, "parity-chain", "--limits", limits, "--out", out]
        cases.update({
            "parity-chain without a corner": (chain + ["--netlist", schematic], ["missing --corner"]),
            "parity-chain with a missing netlist": (
                chain + ["--netlist", str(Path(work) / "absent.spice"), "--corner", "tt"], ["absent.spice", "no netlist"]),
            "parity-chain at a corner the limits file lacks": (
                chain + ["--netlist", schematic, "--corner", "hot"], ["no corner hot"]),
            "parity-chain with a Liberty file and no corner for it": (
                chain + ["--netlist", schematic, "--corner", "tt", "--liberty", str(Path(work) / "absent.lib")],
                ["--liberty and --liberty-corner go together"]),
            "parity-chain with a Liberty corner it does not run": (
                chain + ["--netlist", schematic, "--corner", "tt", "--liberty", str(Path(work) / "absent.lib"),
                         "--liberty-corner", "ss"], ["--liberty-corner must be one of the --corner names"]),
            "parity-chain with a missing Liberty file": (
                chain + ["--netlist", schematic, "--corner", "tt", "--liberty", str(Path(work) / "absent.lib"),
                         "--liberty-corner", "tt"], ["absent.lib", "no Liberty file"]),
            "parity-chain with a cell name": (
                chain + ["rc_xor2f_1", "--netlist", schematic, "--corner", "tt"], ["takes no plain arguments"]),
        })
        invf = str(ROOT / "tests" / "cases" / "characterise" / "invf.spice")
        none = str(Path(work) / "none")
        cases.update({
            "characterise with steps of no rule": (
                [args.tool, "characterise", "rc_invf_1", "--corner", "tt", "--out", out, "--limits", limits,
                 "--steps", "coarse"], ["--steps takes following or fine"]),
            "footer-delay with no characteriser run": (
                [args.tool, "footer-delay", "rc_invf_1", "--netlist", invf, "--corner", "tt", "--limits", limits,
                 "--out", out, "--characterised", none], ["none/tt/rc_invf_1", "no run"]),
            "footer-delay with a kit cell and no kit netlist": (
                [args.tool, "footer-delay", "rc_invf_1", "--netlist", invf, "--corner", "tt", "--limits", limits,
                 "--out", out, "--check-point", "2,3", "--kit", "sky130_fd_sc_hd__inv_1"], ["--kit needs --kit-netlist"]),
            "footer-delay reading a one-point run without a check point": (
                [args.tool, "footer-delay", "rc_invf_1", "--netlist", invf, "--corner", "tt", "--limits", limits,
                 "--out", out, "--point-from", none], ["go with --check-point"]),
            "second-check without a corner": (
                [args.tool, "second-check", "rc_invf_1", "--netlist", invf, "--limits", limits, "--out", out],
                ["missing --corner"]),
            "step-check with no characteriser run": (
                [args.tool, "step-check", "rc_invf_1", "--corner", "tt", "--limits", limits, "--out", out,
                 "--characterised", none, "--extracted", str(ROOT / "tests" / "cases" / "step_check")],
                ["none/tt/rc_invf_1", "no run"]),
            "step-check with a missing netlist": (
                [args.tool, "step-check", "rc_invf_1", "--corner", "tt", "--limits", limits, "--out", out,
                 "--characterised", none, "--extracted", none], ["none/rc_invf_1.spice"]),
        })
        tt_lib = str(ROOT / "lib" / "rung_clamp__tt.lib")
        held = [args.tool, "held-state", "rc_xor2f_1", "--netlist", str(Path(work) / "absent.spice"), "--corner", "tt",
                "--limits", limits, "--slew-ps", "10", "--load-ff", "0.5", "--out", out]
        cases.update({
            "held-state without an edge": (held + ["--liberty", tt_lib], ["missing --edge"]),
            "held-state with an edge naming no input of the cell": (
                held + ["--liberty", tt_lib, "--edge", "B fall A=1 C=1"], ["C is not an input"]),
            "held-state with a missing Liberty file": (
                held + ["--liberty", str(Path(work) / "absent.lib"), "--edge", "B fall A=1 SLEEP_B=1"],
                ["absent.lib", "cannot read"]),
            "held-state off the Liberty grid": (
                held[:-6] + ["--slew-ps", "11", "--load-ff", "0.5", "--out", out, "--liberty", tt_lib,
                             "--edge", "B fall A=1 SLEEP_B=1"], ["is not on the grid"]),
            "held-state with a missing netlist": (
                held + ["--liberty", tt_lib, "--edge", "B fall A=1 SLEEP_B=1"], ["absent.spice", "no netlist"]),
        })
        passed = failed = 0
        for name, (command, words) in cases.items():
            try:
                message = expect_failure(command, words, work, before)
                print(f"  {name}: {message}")
                passed += 1
            except Exception as error:
                print(f"FAIL {name}: {error}")
                failed += 1

        # The same folder takes a good cell, with exactly its three files
        try:
            result = run([args.test_tool, "layout", "test_inv", "--out", out])
            if result.returncode != 0:
                raise RuntimeError(f"exited {result.returncode}: {result.stderr.strip()}")
            written = files_under(out)
            expected = ["gds/test_inv.gds", "lef/test_inv.lef", "mag/test_inv.mag"]
            if written != expected:
                raise RuntimeError(f"wrote {written}, expected {expected}")
            print("  good cell: three files")
            passed += 1
        except Exception as error:
            print(f"FAIL good cell: {error}")
            failed += 1

    finish("cli_errors", passed, failed)


if __name__ == "__main__":
    main()
