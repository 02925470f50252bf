"""Planted copies of the routed blocks' outputs, for the cases just past and
just inside the limits of the routed-block gates (flows/test.sh). Each copy
starts with a line saying it is a deliberate test bug (in the file's
comment syntax: '#' in LEF, DEF, pnr_stats.txt and the detailed-route
report (flows/block/route_check.py skips such lines); a "_comment" key in
JSON), and what was changed; the numbers are read from the intact file.

  block_planted.py lef_antenna_limit LEF REPORT OUT.lef FRACTION
      the pin the intact verbose check_antennas REPORT gives the worst
      ratio (flows/block/antenna.py worst_ratio) has its master's pin
      ANTENNAGATEAREA scaled by worst / FRACTION: that pin's ratio becomes
      FRACTION of its limit (the other pins of that master scale with it);
      prints "pin INST/PIN (MASTER)" last
  block_planted.py def_tap_move DEF OUT.def ROW DX
      the TAP closing ROW's last largest TAP-to-TAP gap moved DX database
      units along the row (DX > 0 widens that gap, narrows the next one)
  block_planted.py def_tap_end DEF LEF OUT.def ROW first|last UM
      ROW's first (last) TAP placed with its centre UM micrometres from
      the row's start (end); the TAP width from LEF
  block_planted.py def_tap_keep DEF OUT.def ROW N
      ROW keeps its first N TAP cells, the others removed
  block_planted.py def_drop_master DEF OUT.def MASTER
      every component of MASTER removed (the COMPONENTS count follows)
  block_planted.py def_tracks DEF OUT.def LAYER X|Y origin|step DELTA
      LAYER's X or Y TRACKS statement with its origin or step moved DELTA
      database units
  block_planted.py json_count JSON OUT.json KEY VALUE
      KEY's number set to VALUE (an integer, or a word: no count)
  block_planted.py stats_set STATS OUT KEY VALUE
      the "KEY value" line of a pnr_stats.txt set to VALUE
  block_planted.py drt_add RPT OUT.rpt DEF
      the detailed-route report with one violation added, in the form
      OpenROAD's detailed_route -output_drc writes (a Metal2 short between
      the first net in DEF's NETS with an instance pin and that instance,
      at the instance's origin)
  block_planted.py cut SRC OUT FRACTION
      the first FRACTION of SRC's bytes (a file that stops part-way)

Exit 1 with one line if the change cannot be made as asked.
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import antenna  # noqa: E402


def die(msg):
    print(f"block_planted: {msg}", file=sys.stderr)
    sys.exit(1)


def header(what, mark="#"):
    return f"{mark} DELIBERATE TEST BUG (flows/test.sh, flows/block/block_planted.py): {what}\n"


def write(dst, text):
    with open(dst, "w") as f:
        f.write(text)


def lef_antenna_limit(lef, report, dst, fraction):
    fraction = float(fraction)
    ratio, where = antenna.worst_ratio(open(report))
    m = re.match(r"(\S+)/(\S+) \((\S+)\) ", where)
    if not m or ratio <= 0:
        die(f"no worst ratio in {report}")
    inst, pin, master = m.groups()
    factor = ratio / fraction
    out, in_macro, in_pin, n = [], False, False, 0
    for line in open(lef):
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == master
        if in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        if in_pin and t[:1] == ["ANTENNAGATEAREA"]:
            line = line.replace(f"ANTENNAGATEAREA {t[1]} ", f"ANTENNAGATEAREA {float(t[1]) * factor:.9g} ", 1)
            n += 1
        out.append(line)
    if n != 1:
        die(f"{n} ANTENNAGATEAREA statements on {master}.{pin}, expected 1")
    what = (f"{master} pin {pin} ANTENNAGATEAREA x {factor:.9g}: {inst}/{pin}, the worst pin of the intact "
            f"report ({ratio:.6f} of its limit), at {fraction:g} of its limit")
    write(dst, header(what) + "".join(out))
    print(what)
    print(f"pin {inst}/{pin} ({master})")


def def_sections(lines):
    """(start, end) line indices of the COMPONENTS section (the header line
    and the END line)."""
    s = next((i for i, ln in enumerate(lines) if ln.startswith("COMPONENTS ")), None)
    e = next((i for i, ln in enumerate(lines) if ln.startswith("END COMPONENTS")), None)
    if s is None or e is None or e < s:
        die("no COMPONENTS section")
    return s, e


COMP = re.compile(r"\s*- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) \S+ ;\s*$")


def taps_of_row(lines, row):
    m = next((re.match(r"ROW \S+ \S+ (-?\d+) (-?\d+) ", ln) for ln in lines if ln.split()[:2] == ["ROW", row]), None)
    if not m:
        die(f"no row {row}")
    y = int(m.group(2))
    s, e = def_sections(lines)
    taps = []
    for i in range(s + 1, e):
        c = COMP.match(lines[i])
        if c and c.group(2) == "TAP" and int(c.group(4)) == y:
            taps.append((int(c.group(3)), i, c.group(1)))
    if len(taps) < 2:
        die(f"row {row} has {len(taps)} TAP cells")
    return sorted(taps)


def def_tap_move(src, dst, row, dx):
    dx = int(dx)
    lines = open(src).readlines()
    taps = taps_of_row(lines, row)
    gaps = [taps[k][0] - taps[k - 1][0] for k in range(1, len(taps))]
    k = max(k for k in range(len(gaps)) if gaps[k] == max(gaps)) + 1  # the last largest gap's right TAP
    x, i, name = taps[k]
    lines[i] = re.sub(r"\( (-?\d+) (-?\d+) \)", f"( {x + dx} \\2 )", lines[i], count=1)
    new = gaps[k - 1] + dx
    what = f"{name} of {row} moved {dx} dbu: its gap to {taps[k - 1][2]} {gaps[k - 1]} -> {new} dbu"
    write(dst, header(what) + "".join(lines))
    print(what)


def def_tap_end(src, lef, dst, row, which, um):
    lines = open(src).readlines()
    dbu = next((int(ln.split()[3]) for ln in lines if ln.startswith("UNITS DISTANCE MICRONS")), None)
    m = next((re.match(r"ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", ln)
              for ln in lines if ln.split()[:2] == ["ROW", row]), None)
    if not dbu or not m:
        die(f"no UNITS or no row {row} (DO n BY 1) in {src}")
    x0, n, step = int(m.group(1)), int(m.group(3)), int(m.group(4))
    x1 = x0 + n * step
    w = None
    in_tap = False
    for ln in open(lef):
        t = ln.split()
        if t[:1] == ["MACRO"]:
            in_tap = t[1:2] == ["TAP"]
        elif in_tap and t[:1] == ["SIZE"]:
            w = round(float(t[1]) * dbu)
    if w is None:
        die(f"no TAP SIZE in {lef}")
    taps = taps_of_row(lines, row)
    x, i, name = taps[0] if which == "first" else taps[-1]
    d = round(float(um) * dbu)
    new = x0 + d - w // 2 if which == "first" else x1 - d - w // 2
    lines[i] = re.sub(r"\( (-?\d+) (-?\d+) \)", f"( {new} \\2 )", lines[i], count=1)
    what = f"{name}, the {which} TAP of {row}, placed with its centre {d} dbu from the row's {'start' if which == 'first' else 'end'} (x {x} -> {new})"
    write(dst, header(what) + "".join(lines))
    print(what)


def def_drop(lines, drop, what):
    s, e = def_sections(lines)
    n = int(lines[s].split()[1])
    keep = [ln for i, ln in enumerate(lines) if i not in drop]
    keep[s] = f"COMPONENTS {n - len(drop)} ;\n"
    return header(what) + "".join(keep)


def def_tap_keep(src, dst, row, n):
    n = int(n)
    lines = open(src).readlines()
    taps = taps_of_row(lines, row)
    drop = {i for _, i, _ in taps[n:]}
    what = f"{row} keeps {n} of its {len(taps)} TAP cells ({', '.join(t[2] for t in taps[:n])})"
    write(dst, def_drop(lines, drop, what))
    print(what)


def def_drop_master(src, dst, master):
    lines = open(src).readlines()
    s, e = def_sections(lines)
    drop = {i for i in range(s + 1, e) if lines[i].split()[:1] == ["-"] and lines[i].split()[2:3] == [master]}
    if not drop:
        die(f"no component of {master}")
    what = f"the {len(drop)} component(s) of {master} removed"
    write(dst, def_drop(lines, drop, what))
    print(what)


def def_tracks(src, dst, layer, axis, field, delta):
    delta = int(delta)
    lines = open(src).readlines()
    pat = re.compile(rf"TRACKS {axis} (-?\d+) DO (\d+) STEP (\d+) LAYER {re.escape(layer)} ;\s*$")
    hits = [i for i, ln in enumerate(lines) if pat.match(ln)]
    if len(hits) != 1:
        die(f"{len(hits)} TRACKS {axis} statements of {layer}, expected 1")
    i = hits[0]
    o, n, s = (int(v) for v in pat.match(lines[i]).groups())
    o, s = (o + delta, s) if field == "origin" else (o, s + delta)
    old = lines[i].strip()
    lines[i] = f"TRACKS {axis} {o} DO {n} STEP {s} LAYER {layer} ;\n"
    what = f"{old} -> {lines[i].strip()} ({layer} {axis} {field} {delta:+d} dbu)"
    write(dst, header(what) + "".join(lines))
    print(what)


def json_count(src, dst, key, value):
    text = open(src).read()
    json.loads(text)  # the intact file is JSON
    pat = re.compile(rf'"{re.escape(key)}"\s*:\s*\d+')
    if len(pat.findall(text)) != 1:
        die(f"{len(pat.findall(text))} integer values of {key} in {src}, expected 1")
    new = value if re.fullmatch(r"-?\d+", value) else json.dumps(value)
    text = pat.sub(f'"{key}": {new}', text)
    what = f"{key} set to {value}"
    i = text.index("{") + 1
    text = text[:i] + f'\n  "_comment": {json.dumps(header(what, "").strip())},' + text[i:]
    json.loads(text)
    write(dst, text)
    print(what)


def stats_set(src, dst, key, value):
    lines = open(src).readlines()
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [key]]
    if len(hits) != 1:
        die(f"{len(hits)} {key} lines in {src}, expected 1")
    lines[hits[0]] = f"{key} {value}\n"
    what = f"{key} set to {value}"
    write(dst, header(what) + "".join(lines))
    print(what)


def drt_add(src, dst, def_path):
    text = open(src).read()
    lines = open(def_path).readlines()
    dbu = next((int(ln.split()[3]) for ln in lines if ln.startswith("UNITS DISTANCE MICRONS")), None)
    s, e = def_sections(lines)
    where = {}
    for i in range(s + 1, e):
        c = COMP.match(lines[i])
        if c:
            where[c.group(1)] = (int(c.group(3)), int(c.group(4)))
    net = inst = None
    in_nets = False
    for ln in lines:
        if ln.startswith("NETS "):
            in_nets = True
        elif ln.startswith("END NETS"):
            break
        elif in_nets and ln.strip().startswith("- "):
            m = re.match(r"\s*- (\S+) \( (\S+) \S+ \)", ln)
            if m and m.group(2) in where:
                net, inst = m.groups()
                break
    if not dbu or not net:
        die(f"no routed signal net with an instance pin in {def_path}")
    x, y = (v / dbu for v in where[inst])
    entry = (f"violation type: Short\n\tsrcs: inst:{inst} net:{net}\n"
             f"\tbbox = ({x:.4f}, {y:.4f}) - ({x + 0.04:.4f}, {y + 0.2:.4f}) on Layer Metal2\n")
    what = f"one violation added: Short, inst:{inst} net:{net}, on Metal2"
    write(dst, header(what) + text + entry)
    print(what)


def cut(src, dst, fraction):
    data = open(src, "rb").read()
    n = int(len(data) * float(fraction))
    with open(dst, "wb") as f:
        f.write(header(f"the first {n} of {len(data)} bytes of {os.path.basename(src)}").encode() + data[:n])
    print(f"{dst}: the first {n} of {len(data)} bytes")


KINDS = {"lef_antenna_limit": (lef_antenna_limit, 4), "def_tap_move": (def_tap_move, 4),
         "def_tap_keep": (def_tap_keep, 4), "def_tap_end": (def_tap_end, 6), "def_drop_master": (def_drop_master, 3),
         "def_tracks": (def_tracks, 6), "json_count": (json_count, 4), "stats_set": (stats_set, 4),
         "drt_add": (drt_add, 3), "cut": (cut, 3)}

if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in KINDS or len(sys.argv) - 2 != KINDS[sys.argv[1]][1]:
        die(f"usage: block_planted.py {'|'.join(KINDS)} ARGS... (see the docstring)")
    fn = KINDS[sys.argv[1]][0]
    if sys.argv[1] == "def_tap_end" and sys.argv[6] not in ("first", "last"):
        die("def_tap_end: first or last")
    if sys.argv[1] == "def_tracks" and (sys.argv[5] not in ("X", "Y") or sys.argv[6] not in ("origin", "step")):
        die("def_tracks: axis X or Y, field origin or step")
    try:
        fn(*sys.argv[2:])
    except (OSError, ValueError) as e:
        die(f"{sys.argv[1]}: {e}")
