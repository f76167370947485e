# Crossed-corner table
import re
import sys
from pathlib import Path

folder = Path(sys.argv[1])
figures_line = re.compile(r"^(\w+) (\S+): (.*)$")
row_line = re.compile(r"^row (\w+), ([^:]+): (.*)$")
pair = re.compile(r"^[\w.]+=\S+$")

print("| Corner | Bench | Figures | Rows missed |")
print("|---|---|---|---|")
broken = []
for log in sorted(folder.glob("*.log")):
    # logs are named CORNER.BENCH.log, and bench names such as bias_loops hold underscores
    corner, separator, bench = log.stem.partition(".")
    if not separator or not bench:
        broken.append(f"{log.name}: not named CORNER.BENCH.log")
        continue
    figures, missed, faults = [], [], []
    for line in log.read_text().splitlines():
        if match := row_line.match(line):
            if not match[2].startswith("met"):
                missed.append(f"{match[1]} {match[3].removesuffix(' at ' + corner)}")
        elif match := figures_line.match(line):
            words = match[3].split(", ")
            if all(pair.match(word) for word in words):
                figures += words
            else:
                faults.append(match[3])
    if faults or not figures:
        broken.append(f"{corner} {bench}: " + ("; ".join(faults) or "no figures printed, see " + str(log)))
    print(f"| {corner} | {bench} | {', '.join(figures) or 'none'} | {'; '.join(missed) or 'none'} |")

# a run that printed no figures is a failure, not a gap in the table
if broken:
    print("\nRuns that failed:\n")
    for line in broken:
        print(f"- {line}")
    sys.exit(1)
