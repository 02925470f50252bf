#!/usr/bin/env python3
"""Unit tests of the worst, least and greatest picks in these Python flows:
the waveform extremes of flows/tadl/waves.py, the per-cycle picks of the
every-vector benches (vectors.py, domino.py), the SDL hold margins
(hold.py), the slowest bench evaluation (arcs_vs_bench.py, arrival.py) and
the largest Liberty set-up (arrival.py), the clock buffer's rise/fall
mismatch (clkbuf_balance.py), the row-cell worst delay (report/unmet.py),
the kit flop's CLK->Q and worst logic toggle (report/kit.py), the
specification check's max_capacitance cap, max_fanout, tolerance and
template slew cover (spec.py), the antenna pin areas and worst ratio
(block/antenna.py), and the device each LVS tolerance case moves (the
widest, the longest) with the value it moves it to (lvs_size.py). spec.max_capacitance and unmet.lowest are tested in
flows/test.sh (spec_worst, unmet_lowest), not here.

Each pick is fed unequal values in both orders (and, for three or more,
with the extreme in the middle), and the value and, where the function
names it, the item picked are checked, so that min in place of max (or the
reverse), < in place of >, or taking the first or the last item fails a
test. Where a pick skips items (cycle 0, None delays, runs in error, a zero
required ratio) a skipped item that would be the extreme is in the input;
where a pick keeps the first of equals, a tie is. The scripts are imported,
not run: no simulator, Liberty or build output is read. Standard library
only.

  python3 flows/reductions_test.py     (exit 1 on a failure)
"""
import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
for d in ("", "tadl", "report", "block"):
    sys.path.insert(0, os.path.join(HERE, d))
import antenna  # noqa: E402
import arcs_vs_bench  # noqa: E402
import arrival  # noqa: E402
import clkbuf_balance  # noqa: E402
import domino  # noqa: E402
import hold  # noqa: E402
import kit  # noqa: E402
import lvs_size  # noqa: E402
import spec  # noqa: E402
import unmet  # noqa: E402
import vectors  # noqa: E402
from waves import Wave  # noqa: E402


def orders(items):
    """The items as given, reversed, and (three or more) rotated by one."""
    out = [list(items), list(reversed(items))]
    if len(items) >= 3:
        out.append(list(items[1:]) + [items[0]])
    return out


# ---------------------------------------------------------------- waves.py
class Waves(unittest.TestCase):
    def test_min_in_takes_the_lowest_sample_wherever_it_lies(self):
        t = [0.0, 1.0, 2.0]
        self.assertEqual(Wave(t, [1.0, 0.2, 0.8]).min_in(0.0, 2.0), (0.2, 1.0))
        self.assertEqual(Wave(t, [0.8, 0.2, 1.0]).min_in(0.0, 2.0), (0.2, 1.0))
        self.assertEqual(Wave(t, [0.2, 0.5, 0.9]).min_in(0.0, 2.0), (0.2, 0.0))
        self.assertEqual(Wave(t, [0.9, 0.5, 0.2]).min_in(0.0, 2.0), (0.2, 2.0))

    def test_min_in_includes_the_interpolated_ends_and_only_the_window(self):
        w = Wave([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.9, 0.0])
        self.assertEqual(w.min_in(0.5, 2.0), (0.5, 0.5))     # the sample at 0 is outside
        self.assertEqual(w.min_in(1.0, 2.5), (0.45, 2.5))    # the sample at 3 is outside
        # the lowest at the window's first and last sample inside its ends
        self.assertEqual(Wave([0.0, 1.0, 2.0, 3.0], [1.0, 0.5, 0.2, 1.0]).min_in(0.0, 2.5), (0.2, 2.0))
        self.assertEqual(Wave([0.0, 1.0, 2.0, 3.0], [1.0, 0.2, 0.5, 1.0]).min_in(0.5, 3.0), (0.2, 1.0))

    def test_min_in_keeps_the_first_of_equal_samples(self):
        w = Wave([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, 0.3, 0.6, 0.3, 1.0])
        self.assertEqual(w.min_in(0.0, 4.0), (0.3, 1.0))

    def test_max_in_takes_the_highest_sample_wherever_it_lies(self):
        t = [0.0, 1.0, 2.0]
        self.assertEqual(Wave(t, [0.1, 0.9, 0.3]).max_in(0.0, 2.0), (0.9, 1.0))
        self.assertEqual(Wave(t, [0.3, 0.9, 0.1]).max_in(0.0, 2.0), (0.9, 1.0))
        self.assertEqual(Wave(t, [0.9, 0.5, 0.1]).max_in(0.0, 2.0), (0.9, 0.0))
        self.assertEqual(Wave(t, [0.1, 0.5, 0.9]).max_in(0.0, 2.0), (0.9, 2.0))

    def test_max_in_includes_the_interpolated_ends_and_only_the_window(self):
        w = Wave([0.0, 1.0, 2.0, 3.0], [1.0, 0.0, 0.1, 1.0])
        self.assertEqual(w.max_in(0.5, 2.0), (0.5, 0.5))
        self.assertEqual(w.max_in(1.0, 2.5), (0.55, 2.5))
        # the highest at the window's first and last sample inside its ends
        self.assertEqual(Wave([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.5, 0.2]).max_in(0.5, 3.0), (1.0, 1.0))
        self.assertEqual(Wave([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 1.0, 0.2]).max_in(0.0, 2.5), (1.0, 2.0))

    def test_max_in_keeps_the_first_of_equal_samples(self):
        w = Wave([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.7, 0.2, 0.7, 0.0])
        self.assertEqual(w.max_in(0.0, 4.0), (0.7, 1.0))

    def test_span_is_least_then_greatest_in_either_order(self):
        t = [0.0, 1.0, 2.0, 3.0]
        self.assertEqual(Wave(t, [0.5, 0.1, 0.9, 0.4]).span(0.0, 3.0), (0.1, 0.9))
        self.assertEqual(Wave(t, [0.4, 0.9, 0.1, 0.5]).span(0.0, 3.0), (0.1, 0.9))
        self.assertEqual(Wave(t, [0.1, 0.5, 0.4, 0.9]).span(0.0, 3.0), (0.1, 0.9))
        self.assertEqual(Wave(t, [0.9, 0.5, 0.4, 0.1]).span(0.0, 3.0), (0.1, 0.9))
        # the interpolated ends count, samples outside [a, b] do not
        lo, hi = Wave(t, [0.0, 1.0, 0.6, 2.0]).span(0.5, 2.5)
        self.assertAlmostEqual(lo, 0.5)
        self.assertAlmostEqual(hi, 1.3)


# ---------------------------------------------------------------- vectors.py
class Vectors(unittest.TestCase):
    def test_worst_delay_takes_the_largest_delay_and_its_cycle_in_any_order(self):
        for ds, k in (([1e-10, 3e-10], 1), ([3e-10, 1e-10], 0),
                      ([1e-10, 3e-10, 2e-10], 1), ([2e-10, 1e-10, 3e-10], 2)):
            self.assertEqual(vectors.worst_delay(ds), (3e-10, k))

    def test_worst_delay_skips_cycles_without_a_delay(self):
        self.assertEqual(vectors.worst_delay([None, 2e-10, None, 1e-10]), (2e-10, 1))
        self.assertEqual(vectors.worst_delay([1e-10, None, 2e-10]), (2e-10, 2))
        self.assertEqual(vectors.worst_delay([None, None]), (-1.0, None))
        self.assertEqual(vectors.worst_delay([]), (-1.0, None))

    def test_worst_delay_keeps_the_first_cycle_of_equal_delays(self):
        self.assertEqual(vectors.worst_delay([1e-10, 2e-10, 2e-10]), (2e-10, 1))

    def test_lowest_stay_high_takes_the_least_value_its_cycle_and_time_in_any_order(self):
        a, b, c = (1.1, 5.0), (0.7, 9.0), (0.9, 13.0)
        self.assertEqual(vectors.lowest_stay_high([a, b]), (0.7, 1, 9.0))
        self.assertEqual(vectors.lowest_stay_high([b, a]), (0.7, 0, 9.0))
        self.assertEqual(vectors.lowest_stay_high([a, b, c]), (0.7, 1, 9.0))
        self.assertEqual(vectors.lowest_stay_high([c, a, b]), (0.7, 2, 9.0))

    def test_lowest_stay_high_keeps_the_first_cycle_of_equal_values(self):
        self.assertEqual(vectors.lowest_stay_high([(1.0, 1.0), (0.8, 2.0), (0.8, 3.0)]), (0.8, 1, 2.0))

    def test_smallest_swing_takes_the_least_swing_and_its_cycle_in_any_order(self):
        self.assertEqual(vectors.smallest_swing([1.2, 1.1]), (1.1, 1))
        self.assertEqual(vectors.smallest_swing([1.1, 1.2]), (1.1, 0))
        self.assertEqual(vectors.smallest_swing([1.2, 1.1, 1.15]), (1.1, 1))
        self.assertEqual(vectors.smallest_swing([1.15, 1.2, 1.1]), (1.1, 2))
        # a negative swing (outputs the wrong way round) is the smallest
        self.assertEqual(vectors.smallest_swing([1.2, -1.2, 0.5]), (-1.2, 1))

    def test_smallest_swing_keeps_the_first_cycle_of_equal_swings(self):
        self.assertEqual(vectors.smallest_swing([1.2, 1.1, 1.1]), (1.1, 1))


# ---------------------------------------------------------------- domino.py
class Domino(unittest.TestCase):
    def test_domino_worst_delay_and_precharge_take_the_largest_over_the_measured_cycles(self):
        # domino.py feeds vectors.worst_delay a delay per cycle, None where Y
        # is not to rise (AND = 0) and, for the precharge, at cycle 0
        for ds, k in (([None, 1.6e-10, None, 1.2e-10], 1), ([None, 1.2e-10, None, 1.6e-10], 3),
                      ([None, 1.2e-10, 1.6e-10, 1.4e-10], 2)):
            self.assertEqual(vectors.worst_delay(ds), (1.6e-10, k))

    def test_highest_stay_low_takes_the_greatest_peak_its_cycle_and_time_in_any_order(self):
        a, b, c = (0.004, 1.0), (0.012, 5.0), (0.009, 9.0)
        self.assertEqual(domino.highest_stay_low([a, None, b]), (0.012, 2, 5.0))
        self.assertEqual(domino.highest_stay_low([b, None, a]), (0.012, 0, 5.0))
        self.assertEqual(domino.highest_stay_low([a, b, c]), (0.012, 1, 5.0))
        self.assertEqual(domino.highest_stay_low([c, a, b]), (0.012, 2, 5.0))

    def test_highest_stay_low_skips_the_cycles_y_rises_and_keeps_the_first_of_equals(self):
        self.assertEqual(domino.highest_stay_low([None, None]), (-1.0, None, None))
        self.assertEqual(domino.highest_stay_low([None, (0.01, 2.0), (0.01, 3.0)]), (0.01, 1, 2.0))


# ---------------------------------------------------------------- hold.py
class Hold(unittest.TestCase):
    def test_crossed_looks_at_the_lowest_of_a_high_output_and_the_highest_of_a_low_one(self):
        half = 0.54
        self.assertTrue(hold.crossed(1, 0.3, 1.08, half))       # a high output dipped below VDD/2
        self.assertFalse(hold.crossed(1, 0.9, 1.08, half))
        self.assertTrue(hold.crossed(0, 0.0, 0.7, half))        # a low output rose above VDD/2
        self.assertFalse(hold.crossed(0, 0.0, 0.2, half))

    def test_smaller_margins_keep_the_smaller_margin_of_each_value_in_either_store_order(self):
        s1 = (1, {"q": (0.50, 1.04, False), "qb": (0.30, 0.24, False)})
        s2 = (1, {"q": (0.20, 0.74, False), "qb": (0.45, 0.09, False)})
        s0 = (0, {"q": (0.40, 0.14, False), "qb": (0.35, 0.89, False)})
        for stores in ([s1, s0, s2], [s2, s0, s1]):
            per = hold.smaller_margins(stores)
            self.assertEqual(per[1], dict(q=0.20, qb=0.30, vq=0.74, vqb=0.24, crossed=False, stores=2))
            self.assertEqual(per[0], dict(q=0.40, qb=0.35, vq=0.14, vqb=0.89, crossed=False, stores=1))

    def test_smaller_margins_mark_a_value_crossed_if_any_store_crossed(self):
        a = (1, {"q": (0.5, 1.04, False), "qb": (0.5, 0.04, False)})
        b = (1, {"q": (0.5, 1.04, True), "qb": (0.5, 0.04, False)})
        for stores in ([a, b], [b, a]):
            self.assertTrue(hold.smaller_margins(stores)[1]["crossed"])
        self.assertFalse(hold.smaller_margins([a, a])[1]["crossed"])

    def test_smaller_margins_keep_the_first_store_of_equal_margins(self):
        a = (1, {"q": (0.3, 0.84, False), "qb": (0.4, 0.14, False)})
        b = (1, {"q": (0.3, 0.85, False), "qb": (0.4, 0.15, False)})
        p = hold.smaller_margins([a, b])[1]
        self.assertEqual((p["vq"], p["vqb"]), (0.84, 0.14))

    def test_worst_margin_takes_the_least_margin_of_any_row_and_output(self):
        r1 = dict(stored=1, mq=0.50, mqb=0.45)
        r0 = dict(stored=0, mq=0.48, mqb=0.20)
        self.assertEqual(hold.worst_margin([r1, r0]), (0.20, 0, "QB"))
        self.assertEqual(hold.worst_margin([r0, r1]), (0.20, 0, "QB"))
        r0q = dict(stored=0, mq=0.10, mqb=0.40)
        self.assertEqual(hold.worst_margin([r1, r0q]), (0.10, 0, "Q"))
        self.assertEqual(hold.worst_margin([r0q, r1]), (0.10, 0, "Q"))
        lost = dict(stored=1, mq=-0.54, mqb=-0.54)               # a value lost: negative margins
        self.assertEqual(hold.worst_margin([r0, lost]), (-0.54, 1, "Q"))

    def test_worst_margin_keeps_q_before_qb_and_the_first_row_of_equals(self):
        self.assertEqual(hold.worst_margin([dict(stored=1, mq=0.3, mqb=0.3), dict(stored=0, mq=0.3, mqb=0.3)]),
                         (0.3, 1, "Q"))

    def test_worst_run_takes_the_least_worst_margin_and_skips_runs_in_error(self):
        a, b, c = dict(run="SDL_N_slow", worst=0.54), dict(run="SDL_P_slow", worst=0.41), dict(run="SDL_X", error="x")
        for rs in ([a, b, c], [c, b, a], [b, c, a]):
            self.assertEqual(hold.worst_run(rs), (0.41, "SDL_P_slow"))
        self.assertIsNone(hold.worst_run([c]))
        self.assertEqual(hold.worst_run([dict(run="x", worst=0.4), dict(run="y", worst=0.4)]), (0.4, "x"))


# ---------------------------------------------------------------- arcs_vs_bench.py
class ArcsVsBench(unittest.TestCase):
    @staticmethod
    def out_of(v):
        return "HB" if v == "111" else "H"

    def test_arcs_vs_bench_slowest_takes_the_largest_delay_in_either_order(self):
        rows = [dict(k=1, vec="000", delay_ps=120.0), dict(k=2, vec="001", delay_ps=180.0),
                dict(k=3, vec="111", delay_ps=90.0), dict(k=4, vec="011", delay_ps=150.0),
                dict(k=5, vec="111", delay_ps=95.0)]
        for rs in orders(rows):
            best = arcs_vs_bench.slowest(rs, 3, self.out_of, "t")
            self.assertEqual(best, {"H": (180.0, 2, "001"), "HB": (95.0, 5, "111")})

    def test_arcs_vs_bench_slowest_skips_cycle_0_and_cycles_without_a_delay(self):
        rows = [dict(k=0, vec="000", delay_ps=500.0), dict(k=1, vec="000", delay_ps=120.0),
                dict(k=2, vec="111", delay_ps=None), dict(k=3, vec="111", delay_ps=90.0)]
        for rs in orders(rows):
            best = arcs_vs_bench.slowest(rs, 3, self.out_of, "t")
            self.assertEqual(best, {"H": (120.0, 1, "000"), "HB": (90.0, 3, "111")})

    def test_arcs_vs_bench_slowest_keeps_the_first_of_equal_delays(self):
        rows = [dict(k=1, vec="000", delay_ps=120.0), dict(k=2, vec="001", delay_ps=120.0)]
        self.assertEqual(arcs_vs_bench.slowest(rows, 3, self.out_of, "t"), {"H": (120.0, 1, "000")})


# ---------------------------------------------------------------- arrival.py
class Arrival(unittest.TestCase):
    def test_arrival_largest_setup_takes_the_greatest_setup_its_pin_and_edge(self):
        s = [(0.10, "A1", "rise_constraint"), (0.31, "A2", "fall_constraint"), (0.22, "A3", "rise_constraint")]
        for ss in orders(s):
            self.assertEqual(arrival.largest_setup(ss), (0.31, "A2", "fall_constraint"))

    def test_arrival_largest_setup_of_negative_setups_and_of_equals(self):
        self.assertEqual(arrival.largest_setup([(-0.2, "A1", "r"), (-0.05, "A1_N", "f")]), (-0.05, "A1_N", "f"))
        self.assertEqual(arrival.largest_setup([(-0.05, "A1_N", "f"), (-0.2, "A1", "r")]), (-0.05, "A1_N", "f"))
        self.assertEqual(arrival.largest_setup([(0.3, "A1", "r"), (0.3, "A2", "f")]), (0.3, "A1", "r"))
        self.assertEqual(arrival.largest_setup([]), (None, None, None))

    def test_arrival_slowest_takes_the_largest_delay_in_any_order(self):
        cyc = [dict(k=3, delay_ps=112.4, run="case"), dict(k=8, delay_ps=131.7, run="setup_after_10000"),
               dict(k=5, delay_ps=120.0, run="after_00000")]
        for cs in orders(cyc):
            self.assertIs(arrival.slowest(cs), cyc[1])

    def test_arrival_slowest_keeps_the_first_of_equal_delays(self):
        a, b = dict(k=1, delay_ps=120.0), dict(k=2, delay_ps=120.0)
        self.assertIs(arrival.slowest([a, b]), a)
        self.assertIs(arrival.slowest([b, a]), b)


# ---------------------------------------------------------------- clkbuf_balance.py
class ClkbufBalance(unittest.TestCase):
    @staticmethod
    def tables(cr, cf, rt, ft):
        return dict(cell_rise=cr, cell_fall=cf, rise_transition=rt, fall_transition=ft)

    def test_clkbuf_worst_mismatch_takes_the_largest_relative_to_the_larger_of_the_pair(self):
        # the 1.0 / 0.8 point: 0.2 of the larger (0.25 of the smaller)
        same = [[0.5, 0.6]]
        t = self.tables([[0.10, 0.20]], [[0.11, 0.20]], [[1.0, 0.6]], [[0.8, 0.6]])
        m, kind, i, j = clkbuf_balance.worst_mismatch(t)
        self.assertAlmostEqual(m, 0.2, places=12)
        self.assertEqual((kind, i, j), ("rise_transition", 0, 0))
        t = self.tables([[0.8, 0.6]], [[1.0, 0.6]], same, same)      # fall slower, in the delay tables
        m, kind, i, j = clkbuf_balance.worst_mismatch(t)
        self.assertAlmostEqual(m, 0.2, places=12)
        self.assertEqual((kind, i, j), ("cell_rise", 0, 0))

    def test_clkbuf_worst_mismatch_in_any_position_of_the_tables(self):
        pts = [(1.0, 0.95), (1.0, 0.8), (1.0, 0.9)]                   # 5 %, 20 %, 10 %
        flat = [[1.0, 1.0, 1.0], [1.0, 1.0, 1.0]]
        for ps in orders(pts):
            rows = [[1.0, 1.0, 1.0], [x for x, _ in ps]]             # the worst in the second row
            t = self.tables(rows, [[1.0, 1.0, 1.0], [y for _, y in ps]], flat, flat)
            m, kind, i, j = clkbuf_balance.worst_mismatch(t)
            self.assertAlmostEqual(m, 0.2, places=12)
            self.assertEqual((kind, i, j), ("cell_rise", 1, ps.index((1.0, 0.8))))

    def test_clkbuf_worst_mismatch_keeps_the_first_of_equals_and_is_0_when_balanced(self):
        t = self.tables([[1.0, 1.0]], [[0.8, 0.8]], [[1.0, 1.0]], [[1.0, 1.0]])
        self.assertEqual(clkbuf_balance.worst_mismatch(t)[1:], ("cell_rise", 0, 0))
        # equal in the delay and the transition tables: the delay table's
        t = self.tables([[1.0]], [[0.8]], [[1.0]], [[0.8]])
        self.assertEqual(clkbuf_balance.worst_mismatch(t)[1:], ("cell_rise", 0, 0))
        t = self.tables([[1.0]], [[1.0]], [[1.0]], [[1.0]])
        self.assertEqual(clkbuf_balance.worst_mismatch(t), (0.0, None, None, None))


# ---------------------------------------------------------------- report/unmet.py
class Unmet(unittest.TestCase):
    @staticmethod
    def flat(v):
        """A 2 x 2 table of one value (interpolates to it anywhere)."""
        return ([0.01, 0.1], [0.001, 0.01], [[v, v], [v, v]])

    def test_unmet_worst_delay_takes_the_slowest_arc_in_either_order(self):
        fast = (("A", "Y", "cell_rise"), self.flat(0.05))
        slow = (("B", "Y", "cell_fall"), self.flat(0.09))
        mid = (("A", "Y", "cell_fall"), self.flat(0.07))
        for arcs in orders([fast, slow, mid]):
            d = dict(arcs)
            self.assertAlmostEqual(unmet.worst_delay(d, 0.05, 0.005), 0.09, places=12)
            self.assertEqual(unmet.worst_arc(d, 0.05, 0.005)[1], ("B", "Y", "cell_fall"))

    def test_unmet_worst_delay_at_the_point_not_at_a_table_corner(self):
        # arc a is slower at the small slew, arc b at the large one
        a = ([0.01, 0.1], [0.001, 0.01], [[0.30, 0.30], [0.10, 0.10]])
        b = ([0.01, 0.1], [0.001, 0.01], [[0.10, 0.10], [0.30, 0.30]])
        for arcs in ({"a": a, "b": b}, {"b": b, "a": a}):
            self.assertEqual(unmet.worst_arc(arcs, 0.01, 0.001)[1], "a")
            self.assertEqual(unmet.worst_arc(arcs, 0.1, 0.001)[1], "b")

    def test_unmet_worst_arc_keeps_the_first_of_equals(self):
        self.assertEqual(unmet.worst_arc({"x": self.flat(0.05), "y": self.flat(0.05)}, 0.05, 0.005)[1], "x")


# ---------------------------------------------------------------- report/kit.py
class Kit(unittest.TestCase):
    def test_kit_clk_q_takes_the_slowest_of_each_edge_and_the_slower_edge(self):
        for rise, fall in (([1.8e-10, 2.2e-10], [2.1e-10, 1.9e-10]), ([2.2e-10, 1.8e-10], [1.9e-10, 2.1e-10])):
            r, f, w = kit.clk_q(rise, fall)
            self.assertAlmostEqual(r, 220.0, places=9)
            self.assertAlmostEqual(f, 210.0, places=9)
            self.assertAlmostEqual(w, 220.0, places=9)
        r, f, w = kit.clk_q([1.8e-10, 2.0e-10], [2.3e-10, 2.1e-10])    # fall the slower edge
        self.assertAlmostEqual(w, 230.0, places=9)
        self.assertEqual(w, f)

    def test_kit_slowest_arc_takes_the_largest_toggle_in_any_order(self):
        t = [(6.1e-11, "a1 rise (others 1) -> y fall"), (6.7e-11, "a2 rise (others 1) -> y fall"),
             (5.0e-11, "a3 fall (others 1) -> y rise")]
        for ts in orders(t):
            self.assertEqual(kit.slowest_arc(ts), (6.7e-11, "a2 rise (others 1) -> y fall"))

    def test_kit_slowest_arc_keeps_the_first_of_equals(self):
        self.assertEqual(kit.slowest_arc([(6e-11, "x"), (6e-11, "y")]), (6e-11, "x"))
        self.assertEqual(kit.slowest_arc([]), (-1.0, ""))


# ---------------------------------------------------------------- spec.py
class Spec(unittest.TestCase):
    def test_spec_max_capacitance_is_capped_at_the_noted_range_end_only_when_below(self):
        self.assertEqual(spec.capped(0.30, (0.01, 0.20)), 0.20)     # the range ends first
        self.assertEqual(spec.capped(0.10, (0.01, 0.20)), 0.10)     # the transition rule is lower
        self.assertEqual(spec.capped(0.10, None), 0.10)

    def test_spec_max_fanout_rounds_down_to_at_least_one(self):
        self.assertEqual(spec.max_fanout(0.037, 0.01), 3)            # not 4, not 1
        self.assertEqual(spec.max_fanout(0.005, 0.01), 1)            # not 0
        self.assertEqual(spec.max_fanout(0.03, 0.01), 3)             # an exact ratio stays

    def test_spec_tolerance_is_the_looser_of_relative_and_absolute(self):
        self.assertAlmostEqual(spec.tolerance(0.01, 0.001, 10.0), 0.1)      # relative the looser
        self.assertAlmostEqual(spec.tolerance(0.01, 0.001, -10.0), 0.1)
        self.assertAlmostEqual(spec.tolerance(0.01, 0.001, 0.01), 0.001)    # absolute the looser

    def test_spec_report_passes_a_value_inside_either_tolerance(self):
        rep = spec.Report(dict(tolerance=dict(rel=0.01, abs=0.001)))
        with contextlib.redirect_stdout(io.StringIO()) as out:
            self.assertTrue(rep.num("big", 10.05, 10.0, "t"))          # only the relative allows it
            self.assertTrue(rep.num("small", 0.0105, 0.01, "t"))       # only the absolute allows it
            self.assertFalse(rep.num("off", 10.2, 10.0, "t"))
        self.assertEqual((rep.n, rep.bad), (3, 1))
        self.assertIn("FAIL off", out.getvalue())

    def test_spec_template_covers_by_its_largest_slew_wherever_it_lies(self):
        for s in orders([0.1, 1.0, 0.5]):
            self.assertTrue(spec.covers(s, 0.8))
        for s in orders([0.1, 0.7, 0.5]):
            self.assertFalse(spec.covers(s, 0.8))
        self.assertTrue(spec.covers([0.8], 0.8))


# ---------------------------------------------------------------- block/antenna.py
class Antenna(unittest.TestCase):
    def test_antenna_largest_area_takes_the_greatest_area_and_its_layer(self):
        a = [(0.2, "Metal1"), (0.7, "Metal2"), (0.0, "Metal3")]
        for pairs in orders(a):
            self.assertEqual(antenna.largest_area(pairs), (0.7, "Metal2"))
        self.assertEqual(antenna.largest_area([]), (0.0, None))
        self.assertEqual(antenna.largest_area([(0.4, "Metal1"), (0.4, "Metal2")]), (0.4, "Metal1"))

    def test_antenna_areas_takes_the_largest_gate_and_diffusion_area_of_a_pin(self):
        class Model:
            def getGateArea(self):
                return [(0.0, "Metal1"), (0.3, "Metal2")]

        class MTerm:
            def __init__(self, model):
                self.model = model

            def hasDefaultAntennaModel(self):
                return self.model

            def getDefaultAntennaModel(self):
                return Model()

            def getDiffArea(self):
                return [(0.5, "Metal1"), (0.0, "Metal2")]

        self.assertEqual(antenna.areas(MTerm(True)), (0.3, 0.5))
        self.assertEqual(antenna.areas(MTerm(False)), (0.0, 0.5))

    @staticmethod
    def report(*pins):
        lines = []
        for pin, layer, got, req in pins:
            lines += [f"  Pin:   {pin}", f"    Layer: {layer}", f"      Cumulative area ratio:    {got:.2f}",
                      f"      Required ratio:  {req:.2f} (Cumulative area) ", ""]
        return [x + "\n" for x in lines]

    def test_antenna_worst_ratio_takes_the_pin_closest_to_its_limit_in_any_order(self):
        pins = [("u1/A (BUF_1)", "Metal2", 60.0, 200.0), ("u2/A (BUF_1)", "Metal3", 127.1, 200.0),
                ("u3/A (CLKBUF)", "Via1", 5.0, 20.0)]
        for ps in orders(pins):
            ratio, where = antenna.worst_ratio(self.report(*ps))
            self.assertAlmostEqual(ratio, 127.1 / 200.0)
            self.assertEqual(where, "u2/A (BUF_1) Metal3 127.1 / 200")

    def test_antenna_worst_ratio_skips_a_zero_required_ratio_and_keeps_the_first_of_equals(self):
        pins = [("u1/A (BUF_1)", "Metal1", 1.36, 0.0), ("u2/A (BUF_1)", "Metal2", 40.0, 200.0)]
        for ps in orders(pins):
            self.assertEqual(antenna.worst_ratio(self.report(*ps))[1], "u2/A (BUF_1) Metal2 40.0 / 200")
        self.assertEqual(antenna.worst_ratio(self.report(pins[0])), (0.0, ""))
        tie = [("u1/A (BUF_1)", "Metal2", 40.0, 200.0), ("u2/A (BUF_1)", "Metal2", 40.0, 200.0)]
        self.assertEqual(antenna.worst_ratio(self.report(*tie))[1], "u1/A (BUF_1) Metal2 40.0 / 200")


# ---------------------------------------------------------------- lvs_size.py
class LvsSize(unittest.TestCase):
    @staticmethod
    def dev(name, w, l, d="a", s="b", g="g"):
        return {"name": name, "w": w, "l": l, "d": d, "s": s, "g": g, "b": "VSS", "model": "sg13_lv_nmos"}

    def test_widest_and_longest_are_the_greatest_first_of_equals(self):
        devs = [self.dev("M0", 0.5, 0.13), self.dev("M1", 2.0, 0.45, d="c"),
                self.dev("M2", 1.0, 0.13, d="e"), self.dev("M3", 2.0, 0.45, d="f")]
        for xs in orders(devs[:3]):
            self.assertEqual(lvs_size.widest(xs)["name"], "M1")
            self.assertEqual(lvs_size.longest(xs)["name"], "M1")
        self.assertEqual(lvs_size.widest(devs)["name"], "M1")
        self.assertEqual(lvs_size.longest(devs[::-1])["name"], "M3")
        thin = [self.dev("M0", 0.5, 0.13), self.dev("M1", 0.3, 0.5, d="c")]
        for xs in orders(thin):
            self.assertEqual(lvs_size.widest(xs)["name"], "M0")
            self.assertEqual(lvs_size.longest(xs)["name"], "M1")

    def test_parallel_group_is_same_gate_bulk_length_and_diffusions_either_way(self):
        devs = [self.dev("M0", 1.0, 0.13), self.dev("M1", 1.0, 0.13, d="b", s="a"),
                self.dev("M2", 1.0, 0.26), self.dev("M3", 1.0, 0.13, g="h"), self.dev("M4", 1.0, 0.13, s="c")]
        self.assertEqual([x["name"] for x in lvs_size.parallel_group(devs[0], devs)], ["M0", "M1"])

    def test_netgen_moved_is_r_off_above_and_below(self):
        for was, r in ((1.0, 0.012), (0.13, 0.008), (2.0, 0.012)):
            up, down = lvs_size.netgen_moved(was, r, 1), lvs_size.netgen_moved(was, r, -1)
            self.assertGreater(up, was)
            self.assertLess(down, was)
            for v in (up, down):
                self.assertAlmostEqual(2 * abs(v - was) / (v + was), r, places=12)


# ---------------------------------------------------------------- hold.py judge
class HoldJudge(unittest.TestCase):
    def test_crossing_extreme_is_the_lowest_of_a_high_output_and_the_highest_of_a_low_one(self):
        t = [0.0, 1.0, 2.0, 3.0]
        w = Wave(t, [0.6, 0.2, 0.9, 0.4])                      # dip first, then peak
        self.assertEqual(hold.crossing_extreme(w, 1, 0.0, 3.0), (0.2, 1.0))
        self.assertEqual(hold.crossing_extreme(w, 0, 0.0, 3.0), (0.9, 2.0))
        w = Wave(t, [0.4, 0.9, 0.2, 0.6])                      # peak first, then dip
        self.assertEqual(hold.crossing_extreme(w, 1, 0.0, 3.0), (0.2, 2.0))
        self.assertEqual(hold.crossing_extreme(w, 0, 0.0, 3.0), (0.9, 1.0))

    def test_crossing_extreme_reads_only_the_hold_window(self):
        w = Wave([0.0, 1.0, 2.0, 3.0], [0.1, 0.8, 0.7, 1.0])   # the extremes at 0 and 3 lie outside [1, 2]
        self.assertEqual(hold.crossing_extreme(w, 1, 1.0, 2.0), (0.7, 2.0))
        self.assertEqual(hold.crossing_extreme(w, 0, 1.0, 2.0), (0.8, 1.0))


class StaPlantedWorstPath(unittest.TestCase):
    """sta_planted.worst_path: the path of least slack among the block
    STA log's worst_path lines (one a path group), the one its planted
    cases move past 0."""
    def rows(self, *rows):
        return "".join(f"== sta typ: worst_path hold {s} {pins}\n" for s, pins in rows) + \
            "== sta typ: worst_path setup -9.000000 x/A\n"    # the other kind: never picked

    def test_least_slack_in_both_orders_and_in_the_middle(self):
        import sta_planted
        a, b, c = ("0.562760", "pa[39] g/A1"), ("0.286655", "e[7] s/A s/X r[7]"), ("1.500000", "d[1] q/A q/X o[1]")
        for order in ((a, b), (b, a), (a, b, c), (c, b, a)):
            s, pins = sta_planted.worst_path(self.rows(*order), "hold")
            self.assertAlmostEqual(s, 0.286655)
            self.assertEqual(pins[-1], "r[7]")
        n = ("-0.250000", "k[2] t/A t/Y z[2]")                 # negative slacks: the most negative
        for order in ((a, n, b), (b, n, a), (n, ("-0.010000", "w/Q y[0]")), (("-0.010000", "w/Q y[0]"), n)):
            s, pins = sta_planted.worst_path(self.rows(*order), "hold")
            self.assertAlmostEqual(s, -0.25)
            self.assertEqual(pins[-1], "z[2]")

    def test_tadl_slack_least_of_its_groups_in_both_orders(self):
        import sta_planted
        a, b, c = ("0.256282", "u2/A1"), ("-0.100000", "u2/B1"), ("1.081271", "u2/C1")
        for order in ((a, b), (b, a), (a, b, c), (c, b, a)):
            text = "".join(f"== sta_tadl: slack hold u1->u2 {s} {e}\n" for s, e in order)
            text += "== sta_tadl: slack setup u1->u2 -5.000000 u2/A1\n"   # another item: never mixed in
            self.assertEqual(sta_planted.tadl_slacks(text)["hold u1->u2"], (-0.1, "u2/B1"))


# ---------------------------------------------------------------- routed-block verdicts
class BlockVerdicts(unittest.TestCase):
    """The verdict readers of the routed-block gates: antenna.py's pins past
    their limit and its report reading, route_check.py's report and count,
    cells_placed.py's COMPONENTS (flows/test.sh plants their cases on the
    block's own files; these feed them small inputs in both orders)."""

    @classmethod
    def setUpClass(cls):
        sys.path.insert(0, os.path.join(HERE, "pnr"))
        import cells_placed
        import route_check
        cls.cells, cls.route = cells_placed, route_check

    @staticmethod
    def report(*pins):
        lines = []
        for pin, got, req, mark in pins:
            lines += [f"  Pin:   {pin}", "    Layer: Metal2", f"      Cumulative area ratio:  {got:.2f}",
                      f"      Required ratio:  {req:.2f} (Cumulative area) {'(VIOLATED)' if mark else ''}", ""]
        return [x + "\n" for x in lines]

    def test_antenna_violated_names_only_the_pins_past_their_limit_in_any_order(self):
        pins = [("u1/A (BUF_1)", 200.0, 200.0, False), ("u2/A (BUF_1)", 200.2, 200.0, False),
                ("u3/A (INV_1)", 10.0, 20.0, True), ("u4/A (BUF_1)", 199.8, 200.0, False)]
        for ps in orders(pins):
            got = [p for p, _ in antenna.violated(self.report(*ps))]
            self.assertEqual(sorted(got), ["u2/A (BUF_1)", "u3/A (INV_1)"])
        self.assertEqual(antenna.violated(self.report(pins[0], pins[3])), [])

    def test_antenna_report_reading_refuses_a_garbled_line_and_skips_a_header(self):
        good = self.report(("u1/A (BUF_1)", 40.0, 200.0, False))
        self.assertEqual(antenna.worst_ratio(["# DELIBERATE TEST BUG\n"] + good)[1], "u1/A (BUF_1) Metal2 40.0 / 200")
        for bad in ("      Cumulative area ratio:  nan\n", "      Cumulative area ratio:  n/a\n",
                    "      Cumulative area ratio:  -4.00\n", "    Something else: 3\n"):
            with self.assertRaises(ValueError):
                antenna.read_report(good[:2] + [bad] + good[3:])

    def test_route_check_counts_every_violation_listed_and_refuses_a_garbled_report(self):
        v = ["violation type: Short\n", "\tsrcs: inst:u1 net:n1\n", "\tbbox = (1.0, 2.0) - (1.1, 2.2) on Layer Metal2\n"]
        w = ["violation type: Metal Spacing\n", "\tsrcs: inst:u2 net:n2\n", "\tbbox = (5.0, 6.0) - (5.1, 6.2) on Layer Metal3\n"]
        for a, b in ((v, w), (w, v)):
            got = self.route.read_drt(["# DELIBERATE TEST BUG\n"] + a + b)
            self.assertEqual(sorted(g[:2] for g in got), [("Metal Spacing", "Metal3"), ("Short", "Metal2")])
        self.assertEqual(self.route.read_drt([]), [])
        with self.assertRaises(ValueError):
            self.route.read_drt(v[:2])                              # no bbox
        with self.assertRaises(ValueError):
            self.route.read_drt(v + ["garbage\n"])
        self.assertEqual(self.route.stats_count(["taps 3 36.00\n", "drt_violations 0\n"]), 0)
        for bad in ([], ["drt_violations none\n"], ["drt_violations 0\n", "drt_violations 1\n"]):
            with self.assertRaises(ValueError):
                self.route.stats_count(bad)

    def test_cells_placed_reads_every_component_and_its_count(self):
        comps = ["COMPONENTS 3 ;\n", "    - u1 BUF_1 + PLACED ( 0 0 ) N ;\n",
                 "    - u2 TAP + SOURCE DIST\n", "      + FIXED ( 480 0 ) N ;\n", "    - u3 BUF_1 ;\n", "END COMPONENTS\n"]
        self.assertEqual(self.cells.components(comps), {"BUF_1": 2, "TAP": 1})
        with self.assertRaises(ValueError):
            self.cells.components(["COMPONENTS 4 ;\n"] + comps[1:])     # the header counts one more
        with self.assertRaises(ValueError):
            self.cells.components(comps[:-1])                           # never closed
        lef = ["MACRO A\n", "END A\n", "MACRO B\n", "END B\n", "END LIBRARY\n"]
        self.assertEqual(self.cells.macros(lef), ["A", "B"])
        for bad in (lef[:3], lef[:4], []):
            with self.assertRaises(ValueError):
                self.cells.macros(bad)


class RowSupply(unittest.TestCase):
    """row_vectors.largest_current: the TAP/FILL judge's largest |current|
    over the supply sweep, with the supply it is at."""
    def test_largest_magnitude_of_either_sign_in_any_order(self):
        import row_vectors
        pts = [(0.0, 1e-12), (0.6, -3e-10), (1.2, 2e-10)]
        for ps in orders(pts):
            self.assertEqual(row_vectors.largest_current(ps), (-3e-10, 0.6))
        pts = [(0.3, -1e-12), (0.9, 4e-10), (1.2, -2e-10)]
        for ps in orders(pts):
            self.assertEqual(row_vectors.largest_current(ps), (4e-10, 0.9))

    def test_keeps_the_first_of_equals(self):
        import row_vectors
        self.assertEqual(row_vectors.largest_current([(0.0, 0.0), (1.2, -0.0)]), (0.0, 0.0))
        self.assertEqual(row_vectors.largest_current([(0.6, 5e-10), (1.2, -5e-10)]), (5e-10, 0.6))


# ------------------------------------------- verilog_vs_lib.py, spec_damage.py
class ViewLimits(unittest.TestCase):
    """The limit a Verilog timing check holds for a Liberty constraint (the
    greater of it and 0: verilog_vs_lib.written_limit), and the tolerance
    the specification's planted copies move by (the looser of the relative
    and the absolute one: spec_damage.moved), each on unequal values on
    either side."""

    def test_written_limit_is_the_greater_of_the_value_and_zero(self):
        import verilog_vs_lib
        for v, want in ((-0.259, 0.0), (0.634, 0.634), (-1.0, 0.0), (1.67, 1.67)):
            self.assertEqual(verilog_vs_lib.written_limit(v), want, v)

    def test_planted_move_takes_the_looser_tolerance(self):
        import spec_damage
        tol = {"rel": 1e-3, "abs": 1e-6}
        # relative the looser (4 ns), absolute the looser (0 ns, 1e-4 ns)
        for want, k, got in ((4.0, 1.2, 4.0048), (4.0, -0.8, 3.9968), (0.0, 1.2, 1.2e-6), (0.0, -0.8, -0.8e-6),
                             (1e-4, 1.2, 1e-4 + 1.2e-6)):
            self.assertAlmostEqual(spec_damage.moved(want, tol, k), got, places=12, msg=(want, k))


# ---------------------------------------------------------------- report/unmet.py shown
class UnmetShown(unittest.TestCase):
    def test_a_value_past_its_target_never_prints_equal_to_it_on_either_side(self):
        for v, lim in ((78.84, 78.76), (78.76, 78.84), (0.65001, 0.65), (0.65, 0.65001), (1.16, 1.1)):
            a, b = unmet.shown(v, lim)
            self.assertEqual(float(a) > float(b), v > lim, (v, lim, a, b))
            self.assertEqual(float(a) < float(b), v < lim, (v, lim, a, b))
        self.assertEqual(unmet.shown(0.751, 0.65), ("0.751", "0.65"))   # three digits when they tell


if __name__ == "__main__":
    r = unittest.main(exit=False, verbosity=1).result
    sys.exit(0 if r.wasSuccessful() else 1)
