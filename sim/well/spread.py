"""Lateral p-well resistance of one device inside its guard ring, from the drawn geometry.

The p-well is a sheet of resistance rsq with its edge held at the ring's potential, and the
body current enters uniformly over the diffusion. The resistance is the power-weighted one,
the integral of V J over the current squared, from the double sine series of Poisson's equation.
"""

import argparse
import math
import sys

import numpy as np


def spreading(width, height, source_width, source_height, rsq, terms=399):
    """Ohms from a centred source rectangle to the edge of a width x height sheet (um)."""
    if not 0 < source_width <= width or not 0 < source_height <= height or rsq <= 0:
        raise ValueError("the source must lie inside the sheet, and every size must be positive")
    order = np.arange(1, terms + 1, 2)

    def overlap(size, source):
        low, high = (size - source) / 2, (size + source) / 2
        return size / (order * math.pi) * (np.cos(order * math.pi * low / size) - np.cos(order * math.pi * high / size))

    across, up = overlap(width, source_width), overlap(height, source_height)
    wave = (order[:, None] * math.pi / width) ** 2 + (order[None, :] * math.pi / height) ** 2
    total = np.sum((across[:, None] * up[None, :]) ** 2 / wave)
    return rsq * 4 / (width * height) * total / (source_width * source_height) ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--width", type=float, required=True, help="total device width, um")
    parser.add_argument("--length", type=float, required=True, help="gate length, um")
    parser.add_argument("--fingers", type=int, required=True)
    parser.add_argument("--rsq", type=float, default=4400, help="p-well sheet resistance, ohm per square")
    args = parser.parse_args(argv)
    if args.width <= 0 or args.length <= 0 or args.fingers < 1:
        parser.error("width, length and fingers must be positive")
    finger = args.width / args.fingers
    pitch = args.length + 0.29
    # ring interior of the kit's generator: 0.97 um wider than the fingers, 1.09 um taller
    ohms = spreading(args.fingers * pitch + 0.97, finger + 1.09, args.fingers * pitch + 0.29, finger, args.rsq)
    print(f"device_ohm = {ohms:.4g}")
    print(f"finger_ohm = {ohms * args.fingers:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
