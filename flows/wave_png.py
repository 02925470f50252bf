#!/usr/bin/env python3
"""Waveform plot as PNG, standard library only (no plotting package needed).

  wave_png.py WAVE.txt OUT.png --title TEXT --vdd V [--signals a,b,c] [--labels A,B,C]

WAVE.txt is ngspice `wrdata` output with `set wr_singlescale` and
`set wr_vecnames` (a header "time v(a) v(b) ...", then rows). Each signal gets
a lane (0..VDD), time runs left to right with a grid line per ns. Text is
drawn with a built-in 5x7 font; the PNG is written with zlib, so the same
data gives the same bytes.
"""
import argparse
import struct
import zlib

FONT = {
    "0": (0x0E, 0x11, 0x13, 0x15, 0x19, 0x11, 0x0E), "1": (0x04, 0x0C, 0x04, 0x04, 0x04, 0x04, 0x0E),
    "2": (0x0E, 0x11, 0x01, 0x02, 0x04, 0x08, 0x1F), "3": (0x1F, 0x02, 0x04, 0x02, 0x01, 0x11, 0x0E),
    "4": (0x02, 0x06, 0x0A, 0x12, 0x1F, 0x02, 0x02), "5": (0x1F, 0x10, 0x1E, 0x01, 0x01, 0x11, 0x0E),
    "6": (0x06, 0x08, 0x10, 0x1E, 0x11, 0x11, 0x0E), "7": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x08, 0x08),
    "8": (0x0E, 0x11, 0x11, 0x0E, 0x11, 0x11, 0x0E), "9": (0x0E, 0x11, 0x11, 0x0F, 0x01, 0x02, 0x0C),
    "A": (0x0E, 0x11, 0x11, 0x11, 0x1F, 0x11, 0x11), "B": (0x1E, 0x11, 0x11, 0x1E, 0x11, 0x11, 0x1E),
    "C": (0x0E, 0x11, 0x10, 0x10, 0x10, 0x11, 0x0E), "D": (0x1C, 0x12, 0x11, 0x11, 0x11, 0x12, 0x1C),
    "E": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x1F), "F": (0x1F, 0x10, 0x10, 0x1E, 0x10, 0x10, 0x10),
    "G": (0x0E, 0x11, 0x10, 0x17, 0x11, 0x11, 0x0F), "H": (0x11, 0x11, 0x11, 0x1F, 0x11, 0x11, 0x11),
    "I": (0x0E, 0x04, 0x04, 0x04, 0x04, 0x04, 0x0E), "J": (0x07, 0x02, 0x02, 0x02, 0x02, 0x12, 0x0C),
    "K": (0x11, 0x12, 0x14, 0x18, 0x14, 0x12, 0x11), "L": (0x10, 0x10, 0x10, 0x10, 0x10, 0x10, 0x1F),
    "M": (0x11, 0x1B, 0x15, 0x15, 0x11, 0x11, 0x11), "N": (0x11, 0x11, 0x19, 0x15, 0x13, 0x11, 0x11),
    "O": (0x0E, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E), "P": (0x1E, 0x11, 0x11, 0x1E, 0x10, 0x10, 0x10),
    "Q": (0x0E, 0x11, 0x11, 0x11, 0x15, 0x12, 0x0D), "R": (0x1E, 0x11, 0x11, 0x1E, 0x14, 0x12, 0x11),
    "S": (0x0F, 0x10, 0x10, 0x0E, 0x01, 0x01, 0x1E), "T": (0x1F, 0x04, 0x04, 0x04, 0x04, 0x04, 0x04),
    "U": (0x11, 0x11, 0x11, 0x11, 0x11, 0x11, 0x0E), "V": (0x11, 0x11, 0x11, 0x11, 0x11, 0x0A, 0x04),
    "W": (0x11, 0x11, 0x11, 0x15, 0x15, 0x15, 0x0A), "X": (0x11, 0x11, 0x0A, 0x04, 0x0A, 0x11, 0x11),
    "Y": (0x11, 0x11, 0x11, 0x0A, 0x04, 0x04, 0x04), "Z": (0x1F, 0x01, 0x02, 0x04, 0x08, 0x10, 0x1F),
    "_": (0, 0, 0, 0, 0, 0, 0x1F), ".": (0, 0, 0, 0, 0, 0x0C, 0x0C), "-": (0, 0, 0, 0x1F, 0, 0, 0),
    ">": (0x08, 0x04, 0x02, 0x01, 0x02, 0x04, 0x08), "/": (0, 0x01, 0x02, 0x04, 0x08, 0x10, 0),
    "(": (0x02, 0x04, 0x08, 0x08, 0x08, 0x04, 0x02), ")": (0x08, 0x04, 0x02, 0x02, 0x02, 0x04, 0x08),
    ":": (0, 0x0C, 0x0C, 0, 0x0C, 0x0C, 0), ",": (0, 0, 0, 0, 0x0C, 0x04, 0x08),
    "=": (0, 0, 0x1F, 0, 0x1F, 0, 0), "+": (0, 0x04, 0x04, 0x1F, 0x04, 0x04, 0), " ": (0,) * 7,
}
COLOURS = [(0, 0, 0), (200, 30, 30), (20, 110, 200), (20, 150, 60), (150, 60, 170), (200, 120, 0), (0, 140, 140)]


class Canvas:
    def __init__(self, w, h):
        self.w, self.h = w, h
        self.px = bytearray(b"\xff" * (w * h * 3))

    def dot(self, x, y, c):
        if 0 <= x < self.w and 0 <= y < self.h:
            i = (y * self.w + x) * 3
            self.px[i:i + 3] = bytes(c)

    def line(self, x0, y0, x1, y1, c, thick=1):
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x0 < x1 else -1), (1 if y0 < y1 else -1)
        err = dx + dy
        while True:
            for t in range(thick):
                self.dot(x0, y0 + t, c)
            if x0 == x1 and y0 == y1:
                return
            e2 = 2 * err
            if e2 >= dy:
                err += dy
                x0 += sx
            if e2 <= dx:
                err += dx
                y0 += sy

    def text(self, x, y, s, c=(0, 0, 0), scale=2):
        for ch in s.upper():
            rows = FONT.get(ch, FONT[" "])
            for r, bits in enumerate(rows):
                for col in range(5):
                    if bits >> (4 - col) & 1:
                        for a in range(scale):
                            for b in range(scale):
                                self.dot(x + col * scale + a, y + r * scale + b, c)
            x += 6 * scale

    def png(self, path):
        raw = b"".join(b"\x00" + bytes(self.px[y * self.w * 3:(y + 1) * self.w * 3]) for y in range(self.h))

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

        with open(path, "wb") as f:
            f.write(b"\x89PNG\r\n\x1a\n")
            f.write(chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0)))
            f.write(chunk(b"IDAT", zlib.compress(raw, 9)))
            f.write(chunk(b"IEND", b""))


def read(path):
    lines = [ln.split() for ln in open(path) if ln.strip()]
    head = [h.lower() for h in lines[0]]
    rows = [[float(x) for x in ln] for ln in lines[1:] if len(ln) == len(head)]
    return head, rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("wave")
    ap.add_argument("out")
    ap.add_argument("--title", default="")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--signals", default="")
    ap.add_argument("--labels", default="")
    a = ap.parse_args()
    head, rows = read(a.wave)
    sig = [s.lower() for s in a.signals.split(",")] if a.signals else head[1:]
    labels = a.labels.split(",") if a.labels else sig
    cols = [head.index(s) for s in sig]
    lane, left, right, top = 44, 150, 24, 44
    w = 1200
    h = top + lane * len(cols) + 44
    cv = Canvas(w, h)
    t0, t1 = rows[0][0], rows[-1][0]
    span = (t1 - t0) or 1.0
    xof = lambda t: left + int(round((t - t0) / span * (w - left - right)))
    cv.text(10, 10, a.title)
    # grid: a line per ns, labelled every ns (every 2 ns past 20)
    step = 1e-9 if span <= 20e-9 else 2e-9
    k = 0
    while t0 + k * step <= t1 + 1e-15:
        x = xof(t0 + k * step)
        for y in range(top - 4, h - 36):
            if y % 3 == 0:
                cv.dot(x, y, (200, 200, 200))
        cv.text(x - 6, h - 30, f"{(k * step) * 1e9:g}", (90, 90, 90))
        k += 1
    cv.text(w - right - 24, h - 16, "NS", (90, 90, 90), scale=1)
    for n, (c, lab) in enumerate(zip(cols, labels)):
        base = top + lane * (n + 1) - 8
        colour = COLOURS[n % len(COLOURS)]
        cv.text(10, base - 20, lab, colour)
        cv.line(left, base, w - right, base, (225, 225, 225))
        yof = lambda v: base - int(round(max(-0.1, min(1.15, v / a.vdd)) * (lane - 14)))
        prev = None
        for r in rows:
            p = (xof(r[0]), yof(r[c]))
            if prev is not None and p != prev:
                cv.line(prev[0], prev[1], p[0], p[1], colour, 2)
            prev = p
    cv.png(a.out)


if __name__ == "__main__":
    main()
