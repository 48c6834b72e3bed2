"""Speed of the behavioural loops."""

import sys
import time
from pathlib import Path

# Put the project root first, so the script runs from a checkout
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hone.loop.simulate import boser_wooley, silva_steensgaard, tone  # noqa: E402

POINTS = 65536
REPEATS = 5
LIMIT_S = 1.0

LOOPS = {
    "boser_wooley": lambda samples: boser_wooley(samples, a1=1, a2=1, b=2),
    "silva_steensgaard": lambda samples: silva_steensgaard(samples, a1=1, a2=1, c1=2, c2=1),
}


def best_time(loop, samples):
    times = []
    for _ in range(REPEATS):
        started = time.perf_counter()
        loop(samples)
        times.append(time.perf_counter() - started)
    return min(times)


def main():
    # Drive a -6 dBFS tone on bin 223
    samples = tone(POINTS, 223, 0.5)
    print(f"{POINTS} samples, best of {REPEATS} runs")
    for name, loop in LOOPS.items():
        seconds = best_time(loop, samples)
        verdict = "under" if seconds < LIMIT_S else "not under"
        print(f"{name:18} {seconds * 1e3:8.1f} ms, {verdict} {LIMIT_S:g} s")


if __name__ == "__main__":
    main()
