"""Palette (8-bit indexed) PNG from a KLayout PixelBuffer: the committed pictures.

KLayout's own PNG is 24-bit RGB; a layout drawn without oversampling has only
a dozen colours (the kit's layer colours and their stipples), so an indexed
PNG holds the same picture in about a third of the bytes. Pure Python (zlib).
"""
from __future__ import annotations

import struct
import zlib
from pathlib import Path

MAX_COLOURS = 256


def _chunk(kind: bytes, data: bytes) -> bytes:
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


def _nearest(c: int, palette: list[int]) -> int:
    r, g, b = c >> 16 & 255, c >> 8 & 255, c & 255
    return min(range(len(palette)), key=lambda i: (r - (palette[i] >> 16 & 255)) ** 2
               + (g - (palette[i] >> 8 & 255)) ** 2 + (b - (palette[i] & 255)) ** 2)


def encode(pixels) -> tuple[bytes, int]:
    """PNG bytes of PIXELS (a klayout.lay.PixelBuffer) and the number of distinct colours.
    Beyond MAX_COLOURS, the rarer colours go to the nearest of the commonest (none do here)."""
    w, h = pixels.width(), pixels.height()
    rows = [[pixels.pixel(x, y) & 0xFFFFFF for x in range(w)] for y in range(h)]
    count: dict = {}
    for row in rows:
        for c in row:
            count[c] = count.get(c, 0) + 1
    palette = sorted(count, key=lambda c: -count[c])[:MAX_COLOURS]
    index = {c: i for i, c in enumerate(palette)}
    for c in count:
        if c not in index:
            index[c] = _nearest(c, palette)
    raw = b"".join(b"\0" + bytes(index[c] for c in row) for row in rows)
    png = (b"\x89PNG\r\n\x1a\n" + _chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 3, 0, 0, 0))
           + _chunk(b"PLTE", b"".join(struct.pack(">I", c)[1:] for c in palette))
           + _chunk(b"IDAT", zlib.compress(raw, 9)) + _chunk(b"IEND", b""))
    return png, len(count)


def write(pixels, out: Path) -> int:
    """Write PIXELS as an indexed PNG to OUT (atomically); -> its number of colours."""
    data, n = encode(pixels)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.png")
    tmp.write_bytes(data)
    tmp.replace(out)
    return n


def info(path: Path) -> dict:
    """IHDR of a PNG: width, height, bit depth, colour type (3 = palette)."""
    b = Path(path).read_bytes()
    if b[:8] != b"\x89PNG\r\n\x1a\n" or b[12:16] != b"IHDR":
        raise ValueError(f"{path}: not a PNG")
    w, h, depth, ctype = struct.unpack(">IIBB", b[16:26])
    return {"width": w, "height": h, "depth": depth, "colour_type": ctype, "bytes": len(b)}


def colours(path: Path) -> dict:
    """RGB colour -> pixel count of a palette PNG written by encode() (one IDAT, filter 0)."""
    b = Path(path).read_bytes()
    i = info(path)
    if i["colour_type"] != 3 or i["depth"] != 8:
        raise ValueError(f"{path}: not an 8-bit palette PNG")
    chunks, pos = {}, 8
    while pos < len(b):
        n, kind = struct.unpack(">I", b[pos:pos + 4])[0], b[pos + 4:pos + 8]
        chunks[kind] = chunks.get(kind, b"") + b[pos + 8:pos + 8 + n]
        pos += 12 + n
    pal = chunks[b"PLTE"]
    raw = zlib.decompress(chunks[b"IDAT"])
    w = i["width"] + 1
    count: dict = {}
    for r in range(i["height"]):
        row = raw[r * w:(r + 1) * w]
        if row[0] != 0:
            raise ValueError(f"{path}: row filter {row[0]}, not written by zicel.layout.png")
        for k in row[1:]:
            c = int.from_bytes(pal[3 * k:3 * k + 3], "big")
            count[c] = count.get(c, 0) + 1
    return count
