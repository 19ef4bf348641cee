"""Run every bench of benches/blocks.toml at the crossing corners and write the table."""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/blocks.toml"
CORNERS = ["ss_cold_bcs", "ss_hot_bcs", "ff_3v0_hot", "ff_cold"]
BENCHES = ["bias", "rconv", "mirror", "ccii", "ota", "func", "gm", "loop", "wake", "startup", "ramp", "below"]


def run(corner, bench, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder / f"{corner}_{bench}")]
    done = subprocess.run(command, capture_output=True, text=True)
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    if not rows:
        rows.append(f"row {bench}, failed to run: exit {done.returncode}, see {folder}/{corner}_{bench}.log")
    (folder / f"{corner}_{bench}.log").write_text(done.stdout + done.stderr)
    return corner, bench, " ".join(command), rows


def main():
    folder = Path("build/crossings")
    folder.mkdir(parents=True, exist_ok=True)
    benches = [bench for bench in BENCHES if f'name = "{bench}"' in Path(CONFIG).read_text()]
    jobs = [(corner, bench) for corner in CORNERS for bench in benches]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job, folder), jobs))

    lines = ["| Corner | Bench | Row | Result |", "|---|---|---|---|"]
    missed = 0
    for corner, bench, command, rows in results:
        for row in rows:
            name, _, result = row[4:].partition(", ")
            missed += "missed" in result or "failed" in result or "not measured" in result
            lines.append(f"| {corner} | {bench} | {name} | {result} |")
    lines += ["", "Commands, one a corner and bench:", "", "    signoff sim benches/blocks.toml BENCH --corner CORNER"]
    table = folder / "table.md"
    table.write_text("\n".join(lines) + "\n")
    print(table.read_text())
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
