import os
import sys

import numpy as np

PERIOD = 4e-9
RELEASE = 0.2e-9


def periods(kind, count):
    if kind == "drifts":
        return PERIOD * 1.005 ** np.arange(count)
    settled = np.full(count, PERIOD)
    settled[:2] *= 0.997
    return settled


def record(path, now, waves, kind):
    times = np.arange(0, now + 1e-12, 5e-12)
    times[-1] = now
    columns = [times]
    rises = RELEASE + 0.3e-9 + np.concatenate([[0], np.cumsum(periods(kind, 200))])
    for k in range(20):
        wave = np.zeros_like(times)
        if kind != "dead":
            for rise, period in zip(rises + k * PERIOD / 20, periods(kind, 200)):
                up = np.clip((times - rise) / 50e-12, 0, 1)
                down = np.clip((times - rise - period / 2) / 50e-12, 0, 1)
                wave += 1.8 * (up - down)
        columns.append(wave)
    columns += [np.full_like(times, 1e-3)] * (len(waves) - 20)
    np.savetxt(path, np.column_stack(columns))


def main():
    kind = os.environ.get("FAKE_RING", "settles")
    stop = None
    now = 0.0
    for line in sys.stdin:
        words = line.split()
        if not words:
            continue
        if words[0] == "stop":
            stop = float(words[-1])
        elif words[0] == "tran":
            if kind == "warns":
                print("Warning: a device line was ignored")
            now = stop
        elif words[0] == "resume":
            now = stop
        elif words[0] == "wrdata":
            record(words[1], now, words[2:], kind)
        elif words[0] == "echo":
            print(" ".join(words[1:]), flush=True)
        elif words[0] == "quit":
            return


if __name__ == "__main__":
    main()
