#!/usr/bin/env python3
"""Damaged copies of the LVS wrappers, for the check that each LVS set-up's
W/L tolerance is where the kit puts it (flows/lvs_size.py). The repository
and the kit are never touched: flows/ is copied into OUT/flows, OUT/build
links to this tree's build/, and the copy's wrapper is pointed at a set-up
copy under OUT whose MOS W and L tolerance is changed. Run the copy's
flows/lvs_size.py: it must fail.

  damage_setup.py kit-tolerance OUT NM
      the kit KLayout LVS deck copied into OUT/deck with
      tolerance(sg13_lv_nmos|pmos, W|L, absolute NM nm) before its compare;
      OUT/flows/lvs.sh runs that copy (a tolerance set in a wrapper).
  damage_setup.py netgen-tolerance OUT T
      OUT/setup.tcl sources the kit's netgen setup, then sets the relative
      tolerance {w T} {l T} of sg13_lv_nmos and sg13_lv_pmos in both
      circuits; OUT/flows/lvs_netgen.sh reads it (another set-up in the
      kit's place).

Each edit is anchored on a line; exit 1 when the anchor is gone (the damage
would silently not apply). Every written file starts with a comment saying
it is a deliberate test bug. Standard library only.
"""
import os
import shutil
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_DECK = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/lvs")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def edit(path, anchor, new):
    """ANCHOR (one whole line, found once) in PATH replaced by NEW."""
    text = open(path).read()
    if text.count(anchor) != 1:
        sys.exit(f"damage_setup: anchor not found once in {path}: {anchor.strip()}")
    open(path, "w").write(text.replace(anchor, new))


def copy_flows(out):
    if os.path.exists(out):
        shutil.rmtree(out)
    shutil.copytree(os.path.join(ROOT, "flows"), os.path.join(out, "flows"))
    os.symlink(os.path.join(ROOT, "build"), os.path.join(out, "build"))


def kit_tolerance(out, nm):
    copy_flows(out)
    deck = os.path.join(out, "deck")
    shutil.copytree(KIT_DECK, deck)
    what = f"a MOS W and L tolerance of {nm} nm that the kit deck does not set"
    anchor = "  # === COMPARISON ===\n"
    lines = "".join(f'  tolerance("{d}", "{p}", :absolute => {float(nm) / 1000})\n' for d in MOS for p in "WL")
    edit(os.path.join(deck, "sg13g2.lvs"), anchor,
         f"  # DELIBERATE TEST BUG (flows/damage_setup.py kit-tolerance): {what}\n{lines}{anchor}")
    edit(os.path.join(out, "flows/lvs.sh"),
         "deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py\n",
         f"# DELIBERATE TEST BUG (flows/damage_setup.py kit-tolerance): the deck copy with {what}\n"
         f"deck={deck}/run_lvs.py\n")
    print(f"damage: {out}/flows/lvs.sh runs a kit deck copy with {what}")


def netgen_tolerance(out, t):
    copy_flows(out)
    kit = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl")
    what = f"the kit's netgen setup with MOS W and L tolerance {t} in place of its own"
    setup = os.path.join(out, "setup.tcl")
    with open(setup, "w") as f:
        f.write(f"# DELIBERATE TEST BUG (flows/damage_setup.py netgen-tolerance): {what}\n"
                f"source {kit}\n")
        for d in MOS:
            for c in (1, 2):
                f.write(f'catch {{property "-circuit{c} {d}" tolerance {{w {t}}} {{l {t}}}}}\n')
    edit(os.path.join(out, "flows/lvs_netgen.sh"),
         "setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl\n",
         f"# DELIBERATE TEST BUG (flows/damage_setup.py netgen-tolerance): {what}\n"
         f"setup={setup}\n")
    print(f"damage: {out}/flows/lvs_netgen.sh reads {what}")


def main():
    kinds = {"kit-tolerance": kit_tolerance, "netgen-tolerance": netgen_tolerance}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        sys.exit(f"usage: damage_setup.py {'|'.join(kinds)} OUT VALUE")
    float(sys.argv[3])
    kinds[sys.argv[1]](os.path.abspath(sys.argv[2]), sys.argv[3])


if __name__ == "__main__":
    main()
