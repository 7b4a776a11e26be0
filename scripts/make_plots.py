#!/usr/bin/env python3
# ============================================================================
# make_plots.py   Datasheet plots from a sign-off run's folders
# ============================================================================
"""Writes the datasheet's PNG plots from the run folders of one signoff run.

    python3 scripts/make_plots.py RUN_SPEC_FOLDER OUTPUT_FOLDER

RUN_SPEC_FOLDER is build/signoff/NAME/spec of a run that made the model and loop
benches at tt. The plots are drawn with the standard library alone: the machine's
Python has no plotting package, and none is installed for four line plots.
"""

import csv
import math
import re
import struct
import sys
import zlib
from pathlib import Path

# ----------------------------------------------------------------------------
# Raster and PNG
# ----------------------------------------------------------------------------

WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 20, 50
COLOURS = [(0, 0, 0), (200, 30, 30), (30, 90, 200), (20, 150, 60), (200, 140, 0), (140, 40, 170),
           (0, 150, 160), (120, 120, 120)]

# 3 x 5 digits and the few signs that tick labels need
GLYPHS = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", "-": "000000111000000", ".": "000000000000010",
    "e": "000111111100111", "+": "000010111010000",
}


class Canvas:
    def __init__(self):
        self.pixels = bytearray(b"\xff" * (WIDTH * HEIGHT * 3))

    def dot(self, x, y, colour):
        if 0 <= x < WIDTH and 0 <= y < HEIGHT:
            k = (y * WIDTH + x) * 3
            self.pixels[k:k + 3] = bytes(colour)

    def line(self, x0, y0, x1, y1, colour, thick=1):
        x0, y0, x1, y1 = int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1))
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x0 < x1 else -1), (1 if y0 < y1 else -1)
        error = dx + dy
        while True:
            for ox in range(thick):
                for oy in range(thick):
                    self.dot(x0 + ox, y0 + oy, colour)
            if x0 == x1 and y0 == y1:
                return
            twice = 2 * error
            if twice >= dy:
                error += dy
                x0 += sx
            if twice <= dx:
                error += dx
                y0 += sy

    def text(self, x, y, words, colour=(0, 0, 0), scale=2):
        for character in words:
            glyph = GLYPHS.get(character)
            if glyph:
                for k, bit in enumerate(glyph):
                    if bit == "1":
                        for ox in range(scale):
                            for oy in range(scale):
                                self.dot(x + (k % 3) * scale + ox, y + (k // 3) * scale + oy, colour)
            x += 4 * scale

    def save(self, path):
        raw = b"".join(b"\x00" + bytes(self.pixels[y * WIDTH * 3:(y + 1) * WIDTH * 3]) for y in range(HEIGHT))

        def chunk(kind, data):
            return (struct.pack(">I", len(data)) + kind + data
                    + struct.pack(">I", zlib.crc32(kind + data) & 0xffffffff))

        header = struct.pack(">IIBBBBB", WIDTH, HEIGHT, 8, 2, 0, 0, 0)
        Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                               + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

def ticks(low, high, count=6):
    step = 10 ** math.floor(math.log10((high - low) / count))
    for factor in (1, 2, 5, 10):
        if (high - low) / (step * factor) <= count:
            step *= factor
            break
    first = math.ceil(low / step) * step
    return [first + k * step for k in range(int((high - first) / step + 1e-9) + 1)]


def label(value):
    if abs(value) >= 1e4 or (value != 0 and abs(value) < 1e-2):
        return f"{value:.0e}".replace("e+0", "e").replace("e-0", "e-")
    return f"{value:g}"


def plot(path, series, x_range, y_range, log_x=False):
    """series: list of (points, colour index); points as (x, y)."""
    canvas = Canvas()
    x0, x1 = x_range
    y0, y1 = y_range
    tx = (lambda x: math.log10(x)) if log_x else (lambda x: x)

    def px(x):
        return LEFT + (tx(x) - tx(x0)) / (tx(x1) - tx(x0)) * (WIDTH - LEFT - RIGHT)

    def py(y):
        return HEIGHT - BOTTOM - (y - y0) / (y1 - y0) * (HEIGHT - TOP - BOTTOM)

    grey = (210, 210, 210)
    x_ticks = [10 ** k for k in range(math.ceil(math.log10(x0)), math.floor(math.log10(x1)) + 1)] if log_x \
        else ticks(x0, x1)
    for x in x_ticks:
        canvas.line(px(x), TOP, px(x), HEIGHT - BOTTOM, grey)
        canvas.text(int(px(x)) - 12, HEIGHT - BOTTOM + 8, label(x))
    for y in ticks(y0, y1):
        canvas.line(LEFT, py(y), WIDTH - RIGHT, py(y), grey)
        canvas.text(4, int(py(y)) - 5, label(y))
    for a, b in ((LEFT, TOP), (WIDTH - RIGHT, TOP)), ((LEFT, HEIGHT - BOTTOM), (WIDTH - RIGHT, HEIGHT - BOTTOM)):
        canvas.line(*a, *b, (0, 0, 0))
    canvas.line(LEFT, TOP, LEFT, HEIGHT - BOTTOM, (0, 0, 0))
    canvas.line(WIDTH - RIGHT, TOP, WIDTH - RIGHT, HEIGHT - BOTTOM, (0, 0, 0))
    for points, colour in series:
        inside = [(x, y) for x, y in points if x0 <= x <= x1]
        for (xa, ya), (xb, yb) in zip(inside, inside[1:]):
            ya, yb = min(max(ya, y0), y1), min(max(yb, y0), y1)
            canvas.line(px(xa), py(ya), px(xb), py(yb), COLOURS[colour % len(COLOURS)], thick=2)
    canvas.save(path)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def tuning_curves(model_folder, out):
    """Frequency against mid code for every wide code, at narrow 0 and 15, from the fitted law."""
    text = (model_folder / "rows.log").read_text()
    rows = re.findall(r"^#\s+(\d)\s+(?:shared ratio|own terms)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)",
                      text, re.M)
    if len(rows) != 8:
        raise SystemExit(f"{model_folder / 'rows.log'}: expected the law of 8 wide codes, found {len(rows)}")
    series = []
    for wide, a, b_mid, b_narrow, b_unit, f_centre in rows:
        a, b_mid, b_narrow = float(a) * 1e-12, float(b_mid) * 1e-15, float(b_narrow) * 1e-15
        units_term = a - 8 * b_mid - 8 * b_narrow - 1 / (float(f_centre) * 1e9)
        for narrow in (0, 15):
            points = [(mid, 1e-9 / (a - mid * b_mid - narrow * b_narrow - units_term)) for mid in range(16)]
            series.append((points, int(wide)))
    plot(out, series, (0, 15), (1.5, 6.5))


def lock_transient(loop_folder, out):
    """Phase error against time: the settling run's phase word and the step run's edge times."""
    series = []
    for name, colour in (("settle", 1), ("step", 2)):
        log = loop_folder / name / "loop_log.txt"
        rows = [line.split() for line in log.read_text().splitlines() if line and not line.startswith("#")]
        series.append(([(int(r[1]) / 1000, int(r[6]) / 16) for r in rows if r[10] == "1"], colour))
    plot(out, series, (0, 100), (-0.5, 1.5))


def phase_noise(model_folder, out):
    with open(model_folder / "phase_noise.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        raise SystemExit(f"{model_folder / 'phase_noise.csv'} holds no rows")
    names = ["total", "ring", "bias", "dither", "ref", "unquantized"]
    series = [([(float(r["f_hz"]), float(r[name])) for r in table], k) for k, name in enumerate(names)]
    plot(out, series, (1e4, 1e8), (-180, -70), log_x=True)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    model = spec / "model" / "tt" / "model"
    loop = spec / "loop" / "tt"
    for path in (model / "rows.log", model / "phase_noise.csv", loop / "settle" / "loop_log.txt",
                 loop / "step" / "loop_log.txt"):
        if not path.is_file():
            print(f"missing {path}", file=sys.stderr)
            return 1
    tuning_curves(model, out / "tuning_curves.png")
    lock_transient(loop, out / "lock_transient.png")
    phase_noise(model, out / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
