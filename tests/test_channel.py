import unittest

from pulden.layout.channel import CLEARANCE, Pin, assign_tracks, depth, route
from pulden.layout.placement import Placement


def pins(*spans):
    return [Pin(net, x, 0.0, "Metal1") for net, low, high in spans for x in (low, high)]


class TrackTest(unittest.TestCase):
    def test_overlapping_nets_get_own_tracks(self):
        tracks = assign_tracks(pins(("A", 0, 10), ("B", 5, 15)))
        self.assertNotEqual(tracks["A"][0], tracks["B"][0])

    def test_disjoint_nets_share_a_track_in_either_order(self):
        for order in ((("A", 0, 4), ("B", 6, 10)), (("B", 6, 10), ("A", 0, 4))):
            with self.subTest(order=order):
                tracks = assign_tracks(pins(*order))
                self.assertEqual(tracks["A"][0], tracks["B"][0])

    def test_clearance_just_past_the_limit(self):
        pad = 0.29
        gap = CLEARANCE + pad
        self.assertEqual(len({index for index, _, _ in assign_tracks(pins(("A", 0, 4), ("B", 4 + gap, 9))).values()}), 1)
        self.assertEqual(len({index for index, _, _ in assign_tracks(pins(("A", 0, 4), ("B", 4 + gap - 0.01, 9))).values()}), 2)

    def test_extension_widens_a_net(self):
        tracks = assign_tracks(pins(("A", 2, 4)), extend={"A": (-5, 5)})
        self.assertEqual(tracks["A"][1:], (-5 - 0.145, 5 + 0.145))

    def test_depth_and_bad_side(self):
        self.assertAlmostEqual(depth(pins(("A", 0, 10), ("B", 5, 15))), 0.9)
        with self.assertRaisesRegex(ValueError, "Metal1 or Metal3"):
            route(Placement("c"), [Pin("A", 0, 0, "Metal2"), Pin("A", 1, 0, "Metal2")], -1.0)


if __name__ == "__main__":
    unittest.main()
