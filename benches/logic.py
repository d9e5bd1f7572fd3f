import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PRINT_LIMIT = 2000
RESET_PRINT_LIMIT = 200

BENCH = ["benches/logic_tb.sv", "benches/logic_model.sv", "rtl/wardscan_seq.sv"]
RESET = ["benches/logic_reset_tb.sv", "rtl/wardscan_seq_cosim.sv", "rtl/wardscan_seq.sv"]

BENCH_END = re.compile(r"bench end: cycles (\d+), frames (\d+), resets (\d+), failures (\d+)")
BENCH_LINES = re.compile(r"failure: .*|failures after the first \d+ are counted and not printed")
RESET_END = re.compile(r"reset test end: checks (\d+), unknowns (\d+)")
RESET_LINES = re.compile(r"unknown: .*|unknowns after the first \d+ are counted and not printed")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")


class BenchError(RuntimeError):
    pass


def simulate(name, sources, folder):
    binary = folder / name
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / source) for source in sources]],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"iverilog exit {compiled.returncode} on {name}: {compiled.stderr.strip()}")

    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp exit {done.returncode} on {name}")
    if done.stderr.strip():
        raise BenchError(f"vvp wrote to stderr on {name}: {done.stderr.strip().splitlines()[0]}")
    return done.stdout


def summary(text, end, allowed, limit, what):
    # every line is a report line, the summary or the finish, so a warning or a stopped run can't pass
    lines = text.splitlines()
    ends = [end.fullmatch(line) for line in lines]
    found = [match for match in ends if match]
    if len(found) != 1:
        raise ValueError(f"{what} printed {len(found)} summary lines, so it did not reach its end once")
    if lines[-1] != found[0][0] and not (len(lines) > 1 and lines[-2] == found[0][0] and FINISH.fullmatch(lines[-1])):
        raise ValueError(f"{what} printed after its summary line")
    for line in lines:
        if not (end.fullmatch(line) or allowed.fullmatch(line) or FINISH.fullmatch(line)):
            raise ValueError(f"{what} printed an unexpected line: {line!r}")

    figures = [int(group) for group in found[0].groups()]
    reported = figures[-1]
    printed = sum(1 for line in lines if allowed.fullmatch(line) and line.split(":")[0] in ("failure", "unknown"))
    if printed != min(reported, limit):
        raise ValueError(f"{what} counted {reported} and printed {printed}")
    return figures


def bench_summary(text):
    cycles, frames, resets, failures = summary(text, BENCH_END, BENCH_LINES, PRINT_LIMIT, "the sequencer bench")
    if cycles < 1 or frames < 1 or resets < 1:
        raise ValueError("the sequencer bench ran no frame")
    return cycles, frames, resets, failures


def reset_summary(text):
    checks, unknowns = summary(text, RESET_END, RESET_LINES, RESET_PRINT_LIMIT, "the reset test")
    if checks < 1:
        raise ValueError("the reset test checked nothing")
    return checks, unknowns


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    bench = simulate("logic_tb", BENCH, folder)
    cycles, frames, resets, failures = bench_summary(bench)
    reset = simulate("logic_reset_tb", RESET, folder)
    checks, unknowns = reset_summary(reset)

    for line in (bench + reset).splitlines():
        if line.startswith(("failure", "unknown")):
            print(line)
    print(f"bench_cycles = {cycles}")
    print(f"bench_frames = {frames}")
    print(f"bench_resets = {resets}")
    print(f"bench_failures = {failures}")
    print(f"reset_checks = {checks}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"logic bench error: {error}")
        sys.exit(1)
