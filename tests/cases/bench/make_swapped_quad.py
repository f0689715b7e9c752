# ==================================================================
# make_swapped_quad.py  Writes the swapped-quad run of the balanced bench
# ==================================================================
"""A settled run of the balanced bench on a quad whose cross-connection is undone.

The balanced IF nearly cancels and sits 89 dB below the RF across the
inputs, while the tail current, switched by the LO, leaves a large LO line
and its third harmonic on the IF pair. Steps are irregular up to the bench's
time step, and the simulator's own error is white noise of fixed seed.
"""
import math
from pathlib import Path

import numpy as np

from pangem.design import IF, LO, RF, TIME_STEP

FOLDER = Path(__file__).parent / "swapped_quad"
TAU = "1.00157E-07"
SETTLE = "3.11111E-07"
STOP = "3.55556E-07"

RF_PIN = 3.1354e-3              # volts at each pin, in antiphase
GAIN_DB = -89.0
LO_LINE = 30e-3                 # differential, and its third harmonic at a sixth of it
COMMON = 1.27
NOISE = 0.1e-6


def main():
    random = np.random.default_rng(20240607)

    # irregular steps back from the stop time, to a little before the settling time
    stop = float(STOP)
    steps = random.uniform(0.6, 1.0, int(2 * (stop - float(SETTLE)) / TIME_STEP)) * TIME_STEP
    time = stop - np.concatenate([[0.0], np.cumsum(steps)])[::-1]
    time = time[time > float(SETTLE) - 40 * TIME_STEP]

    rf = RF_PIN * np.cos(2 * math.pi * RF * time + 0.4)
    tone = 2 * RF_PIN * 10 ** (GAIN_DB / 20)
    output = (tone * np.cos(2 * math.pi * IF * time + 1.9)
              + LO_LINE * np.cos(2 * math.pi * LO * time + 0.7)
              + LO_LINE / 6 * np.cos(2 * math.pi * 3 * LO * time + 2.3)
              + random.normal(0.0, NOISE, len(time)))
    common = COMMON - 0.1 * np.exp(-time / float(TAU))

    FOLDER.mkdir(exist_ok=True)
    columns = []
    for values in (common + output / 2, common - output / 2, rf, -rf):
        columns += [time, values]
    np.savetxt(FOLDER / "balanced.txt", np.column_stack(columns), fmt="% .10e", delimiter=" ", newline=" \n")
    (FOLDER / "settle.txt").write_text(f"{TAU} {SETTLE}\n")
    (FOLDER / "stop.txt").write_text(f"{TIME_STEP:.5E} {STOP}\n")


if __name__ == "__main__":
    main()
