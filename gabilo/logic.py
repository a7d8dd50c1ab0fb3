"""Logic bench and reset test"""

import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH_SOURCES = ["rtl/tb/logic_tb.sv", "rtl/tb/gabilo_analog.sv", "rtl/ctrl.sv"]
RESET_SOURCES = ["rtl/reset_tb.sv", "rtl/ctrl.sv"]
PERIOD_LIMIT = 12000
WORKERS = 4
T_REF = 20e-9
DJ_LIMIT_PS = 4.0

SUMMARY = re.compile(r"^case (\S+): checks = (\d+) failures = (\d+) error_case = ([01]) periods = (\d+)$")
TIME_OUT = re.compile(r"^case (\S+): (time-out|unknown case)")
TG_LINE = re.compile(r"^tg N (\d+) T_g (\S+) ns T_out/T_g \S+ DJpp (\S+) ps")
UNKNOWN = re.compile(r"^unknown_outputs = (\S+)\s*$")


class BenchError(Exception):
    pass


def tg_points(ratio, low=0.9e-9, high=1.2e-9):
    """GRO periods at each crossing T_out/T_g = k/2 in range, 0.3 % beside it, and at the range ends."""
    t_out = T_REF / ratio
    points = {round(low, 15), round(high, 15)}
    for k in range(1, 20):
        crossing = 2 * t_out / k
        if low <= crossing <= high:
            points |= {round(crossing, 15), round(crossing * 1.003, 15)}
    return sorted(points)


def cases():
    """Every case as (label, plusargs)."""
    named = ["cold_n8", "cold_n10", "cold_n12", "band_055", "band_070", "beyond_fast_ring", "beyond_slow_ring",
             "fine_rail", "dropout", "slip", "ratio_change", "ratio_bad", "preset", "freerun", "code_step",
             "check_missed_n8", "check_missed_n12", "check_missed_fast_n8", "check_missed_slow_n12",
             "gain_slow_n8", "gain_slow_n12", "gain_fast_n8", "gain_fast_n12"]
    result = [(name, [f"+case={name}"]) for name in named]
    for ratio in (8, 12):
        for first_state in (1, 2, 3):
            result.append((f"phase_first_n{ratio}_state{first_state}",
                           ["+case=phase_first", f"+n={ratio}", f"+lock_state={first_state}"]))
    for ratio in (8, 12):
        for lock_state in (0, 1):
            for share in (0.15, 0.22, 0.28, 0.40):
                result.append((f"delay_n{ratio}_state{lock_state}_{share:.2f}",
                               ["+case=delay", f"+n={ratio}", f"+lock_state={lock_state}", f"+value={share}"]))
    for ratio, offsets in ((12, (-0.3, 0.0, 0.03)), (8, (-0.4, 0.0))):
        for offset in offsets:
            result.append((f"wrap_n{ratio}_{offset:+.2f}ns", ["+case=wrap", f"+n={ratio}", f"+value={offset}"]))
    for ratio in (8, 10, 12):
        for tg in tg_points(ratio):
            result.append((f"tg_n{ratio}_{tg * 1e9:.4f}ns", ["+case=tg", f"+n={ratio}", f"+value={tg * 1e9:.6f}"]))
    return result


def parse_case(text):
    """Checks, failures, error case and periods from one case's output; a run without its summary fails."""
    for line in text.splitlines():
        if TIME_OUT.match(line.strip()):
            raise BenchError(f"the case did not finish: {line.strip()}")
    summaries = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise BenchError(f"expected one case summary, found {len(summaries)}")
    match = summaries[0]
    checks, failures, error_case, periods = (int(match.group(i)) for i in range(2, 6))
    if checks == 0:
        raise BenchError(f"case {match.group(1)} made no check")
    fail_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if fail_lines != failures:
        raise BenchError(f"case {match.group(1)} counts {failures} failures but prints {fail_lines}")
    return {"name": match.group(1), "checks": checks, "failures": failures, "error_case": error_case,
            "periods": periods}


def parse_tg(text):
    """(N, T_g in s, DJpp in ps) from the T_g lines of one case's output."""
    rows = []
    for line in text.splitlines():
        if line.startswith("tg N "):
            match = TG_LINE.match(line.strip())
            if not match:
                raise BenchError(f"garbled T_g line: {line.strip()}")
            try:
                rows.append((int(match.group(1)), float(match.group(2)) * 1e-9, float(match.group(3))))
            except ValueError:
                raise BenchError(f"garbled T_g line: {line.strip()}") from None
    return rows


def parse_unknown(text):
    """The count that the reset test prints as unknown_outputs = N."""
    counts = [UNKNOWN.match(line.strip()) for line in text.splitlines()]
    counts = [match.group(1) for match in counts if match]
    if len(counts) != 1:
        raise BenchError(f"expected one unknown_outputs line, found {len(counts)}")
    if not counts[0].isdigit():
        raise BenchError(f"unknown_outputs is not a count: {counts[0]!r}")
    return int(counts[0])


def worst_tg(rows):
    """Largest DJpp at each N and overall, from (N, T_g, DJpp) rows."""
    if not rows:
        raise BenchError("the T_g sweep has no results")
    by_ratio = {}
    for ratio, _, djpp in rows:
        by_ratio[ratio] = max(by_ratio.get(ratio, djpp), djpp)
    return by_ratio, max(by_ratio.values())


def compile_bench(sources, output):
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {' '.join(sources)}:\n{result.stderr}")


def run_case(compiled, label, plusargs, work):
    result = subprocess.run(["vvp", "-n", str(compiled), f"+limit={PERIOD_LIMIT}"] + plusargs,
                            capture_output=True, text=True, cwd=work)
    (work / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"case {label}: vvp exited with {result.returncode}\n{result.stderr}")
    return label, result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"{tool} is not installed", file=sys.stderr)
            return 1
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # Compile the bench and the reset test
    print("compiling the logic bench and the reset test", flush=True)
    try:
        compile_bench(BENCH_SOURCES, work / "logic_tb.vvp")
        compile_bench(RESET_SOURCES, work / "reset_tb.vvp")
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    # Run every case
    selected = cases()
    print(f"running {len(selected)} cases, at most {PERIOD_LIMIT} reference periods each", flush=True)
    results = {}
    tg_rows = []
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(run_case, work / "logic_tb.vvp", label, plusargs, work)
                    for label, plusargs in selected]
            for job in concurrent.futures.as_completed(jobs):
                label, text = job.result()
                summary = parse_case(text)
                results[label] = summary
                tg_rows += parse_tg(text)
                status = "pass" if summary["failures"] == 0 else "FAIL"
                print(f"{status}  {label}: {summary['checks']} checks, {summary['failures']} failed,"
                      f" {summary['periods']} periods", flush=True)
                for line in text.splitlines():
                    if line.startswith("FAIL ") or line.startswith("tg N "):
                        print(f"      {line}", flush=True)
        tg_labels = [label for label, _ in selected if label.startswith("tg_")]
        if len(tg_rows) != len(tg_labels):
            raise BenchError(f"{len(tg_labels)} T_g cases printed {len(tg_rows)} results")
        by_ratio, overall = worst_tg(tg_rows)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    # Run the reset test
    print("running the reset test", flush=True)
    reset = subprocess.run(["vvp", "-n", str(work / "reset_tb.vvp")], capture_output=True, text=True, cwd=work)
    (work / "reset_tb.log").write_text(reset.stdout + reset.stderr)
    try:
        if reset.returncode != 0:
            raise BenchError(f"the reset test exited with {reset.returncode}\n{reset.stderr}")
        unknown = parse_unknown(reset.stdout)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    # Print the figures
    failed = sorted(label for label, summary in results.items() if summary["failures"])
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for ratio, value in sorted(by_ratio.items()):
        print(f"tg_worst_n{ratio}_ps = {value:.3f}")
    print(f"tg_worst_ps = {overall:.3f}")
    print(f"cases = {len(results)}")
    print(f"failures = {sum(summary['failures'] for summary in results.values())}")
    print(f"error_cases = {sum(summary['error_case'] for summary in results.values())}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
