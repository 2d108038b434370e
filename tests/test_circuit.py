import unittest

from pulden.circuit import Cell, CircuitError, Instance
from pulden.devices import Pmos, Rppd
from pulden.writers.spice import subcircuit

PMOS = Pmos(w=1.0, l=0.5)
RPPD = Rppd(w=0.5, l=10.0)


class CellTest(unittest.TestCase):
    def test_nets_in_order(self):
        cell = Cell("pair", ("A", "B"), (
            Instance("M1", PMOS, ("B", "G", "A", "A")),
            Instance("R1", RPPD, ("A", "B", "A")),
        ))
        self.assertEqual(cell.nets, ("A", "B", "G"))
        self.assertEqual(cell.instance("M1").net("g"), "G")

    def test_refused(self):
        cases = {
            "terminals": lambda: Instance("M1", PMOS, ("A", "B", "C")),
            "no kit device": lambda: Instance("X1", object(), ("A",)),
            "bad name": lambda: Instance("M 1", PMOS, ("A", "A", "A", "A")),
            "listed twice": lambda: Cell("c", ("A", "A"), (Instance("M1", PMOS, ("A",) * 4),)),
            "connects to nothing": lambda: Cell("c", ("A", "B"), (Instance("M1", PMOS, ("A",) * 4),)),
            "share a name": lambda: Cell("c", ("A",), (
                Instance("M1", PMOS, ("A",) * 4), Instance("m1", PMOS, ("A",) * 4))),
        }
        for message, build in cases.items():
            with self.subTest(message), self.assertRaisesRegex(CircuitError, message):
                build()

    def test_subcircuit_text(self):
        cell = Cell("pair", ("A", "B"), (Instance("R1", RPPD, ("A", "B", "A")),))
        self.assertEqual(subcircuit(cell).splitlines(), [
            ".subckt pair A B",
            "XR1 A B A rppd w=0.5u l=10u b=0 ps=0.18u m=1",
            ".ends pair",
        ])


if __name__ == "__main__":
    unittest.main()
