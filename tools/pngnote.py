"""The plot scripts' PNG pictures: matplotlib without a display, one colour
a corner, and a tEXt chunk in each picture naming what drew it.

matplotlib is imported only by pyplot(), so the scripts' readers run where
it is not installed.
"""
import struct
import sys
import zlib

SIGNATURE = b"\x89PNG\r\n\x1a\n"
# one colour a corner in every plot
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def pyplot():
    """matplotlib.pyplot, drawing to files only"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, png, text):
    """saves a figure to the PNG file png (a Path) with text as its note"""
    figure.tight_layout()
    figure.savefig(png)
    pyplot().close(figure)
    note(png, text)


def note(png, text, key="Description"):
    """puts a tEXt chunk KEY = TEXT after the header of the PNG file png (a Path);
    ValueError if the file is not a PNG"""
    data = png.read_bytes()
    if data[:8] != SIGNATURE or data[12:16] != b"IHDR":
        raise ValueError(f"{png} is not a PNG")
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    png.write_bytes(data[:end] + chunk + data[end:])


def read_notes(png):
    """the tEXt chunks of a PNG file as {key: text}"""
    data = png.read_bytes()
    if data[:8] != SIGNATURE:
        raise ValueError(f"{png} is not a PNG")
    notes, at = {}, 8
    while at + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[at:at + 8])
        if kind == b"tEXt":
            key, _, text = data[at + 8:at + 8 + length].partition(b"\0")
            notes[key.decode("latin-1")] = text.decode("latin-1")
        at += 12 + length
    return notes


def arguments(argv, usage, count):
    """the command line's arguments after the script, or usage and exit 2"""
    if len(argv) != count + 1:
        print(f"usage: {usage}", file=sys.stderr)
        sys.exit(2)
    return argv[1:]


def reading(name, read, *args):
    """read(*args), or the script's name, the error and exit 2"""
    try:
        return read(*args)
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(2)
