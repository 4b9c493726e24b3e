import unittest

from toy_deck import run_case


def level(knob):
    """x at a knob setting: the case's square law"""
    return 100 * (knob + 0.2 * knob * knob)


def search(knob, span=1, fine=False):
    figures = run_case("null_toy.sp", level=f"{level(knob):.9g}", span=str(span),
                       fine="set nullfine" if fine else "")
    if set(figures) != {"nulled", "setting", "reached"}:
        raise AssertionError(f"the null case printed {figures}")
    return figures


class NullSearch(unittest.TestCase):
    def test_crossing_in_the_first_quarter(self):
        figures = search(0.1)
        self.assertEqual(figures["nulled"], 1)
        self.assertAlmostEqual(figures["setting"], 0.1, delta=1e-5)
        self.assertLess(abs(figures["reached"]), 1e-4)

    def test_crossing_beyond_the_first_quarter(self):
        for fine in (False, True):
            figures = search(0.6, fine=fine)
            self.assertEqual(figures["nulled"], 1)
            self.assertAlmostEqual(figures["setting"], 0.6, delta=1e-5)

    def test_crossing_just_past_the_first_quarter(self):
        # the quarter sweep ends at 0.25 with the error still below zero
        figures = search(0.25 + 0.5 / 256)
        self.assertEqual(figures["nulled"], 1)
        self.assertAlmostEqual(figures["setting"], 0.25 + 0.5 / 256, delta=1e-5)

    def test_crossing_below_zero(self):
        figures = search(-0.3, fine=True)
        self.assertEqual(figures["nulled"], 1)
        self.assertAlmostEqual(figures["setting"], -0.3, delta=1e-5)

    def test_null_at_zero(self):
        figures = search(0)
        self.assertEqual(figures["nulled"], 1)
        self.assertEqual(figures["setting"], 0)

    def test_crossing_out_of_span_fails(self):
        figures = search(2)
        self.assertEqual(figures["nulled"], 0)
        self.assertGreater(abs(figures["reached"]), 1)


if __name__ == "__main__":
    unittest.main()
