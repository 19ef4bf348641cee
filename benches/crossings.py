"""Run every bench of benches/blocks.toml at the crossing corners, drawn and schematic, and write the table."""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/blocks.toml"
CORNERS = ["ss_cold_bcs", "ss_hot_bcs", "ff_3v0_hot", "ff_cold"]
BENCHES = ["bias", "rconv", "mirror", "ccii", "ota", "func", "gm", "loop", "wake", "pulse", "startup", "ramp", "below"]
VIEWS = {"extracted": [], "schematic": ["--schematic"]}


def run(corner, bench, view, folder):
    name = f"{corner}_{bench}_{view}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder / name)] + VIEWS[view]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    rows = {}
    for line in done.stdout.splitlines():
        if line.startswith("row "):
            row, _, result = line[4:].partition(", ")
            rows[row] = result
    if not rows:
        rows["(none)"] = f"failed to run: exit {done.returncode}, see {folder}/{name}.log"
    return corner, bench, view, rows


def main():
    folder = Path("build/crossings")
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(CONFIG).read_text()
    benches = [bench for bench in BENCHES if f'name = "{bench}"' in text]
    jobs = [(corner, bench, view) for corner in CORNERS for bench in benches for view in VIEWS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job, folder), jobs))

    # TABLE
    # One line a corner, bench and row, with the drawn core's figure beside the schematic's.
    found = {(corner, bench, view): rows for corner, bench, view, rows in results}
    lines = ["| Corner | Bench | Row | Extracted | Schematic |", "|---|---|---|---|---|"]
    missed = 0
    for corner in CORNERS:
        for bench in benches:
            drawn, schematic = found[(corner, bench, "extracted")], found[(corner, bench, "schematic")]
            for row in dict.fromkeys(list(drawn) + list(schematic)):
                cells = [drawn.get(row, "not printed"), schematic.get(row, "not printed")]
                missed += sum(any(word in cell for word in ("missed", "failed", "not measured", "not printed"))
                              for cell in cells)
                lines.append(f"| {corner} | {bench} | {row} | {cells[0]} | {cells[1]} |")
    lines += ["", "Commands, one a corner, bench and view:", "",
              "    signoff sim benches/blocks.toml BENCH --corner CORNER [--schematic]"]
    table = folder / "table.md"
    table.write_text("\n".join(lines) + "\n")
    print(table.read_text())
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
