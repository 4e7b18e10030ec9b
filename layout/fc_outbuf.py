from layout.fc_latch import Gate, Row, inverter, nand

PORTS = ["EN", "Q", "CLK"]

# The w=4 and w=16 PMOS and their NMOS are split into fingers of one height,
# each output region strapped to the output bus.
GATES = [
    nand(["EN", "Q"], "CN", ["ng"], 0.84, 0.84),
    inverter("CN", "C1", 1.0, 0.5, hvt=True),
    Gate(["C1", "C1"], ["C2", "VDD", "C2"], ["C2", "VSS", "C2"], 2.0, 1.0, hvt=True),
    Gate(["C2"] * 4, ["CLK", "VDD", "CLK", "VDD", "CLK"], ["CLK", "VSS", "CLK", "VSS", "CLK"], 4.0, 2.0, hvt=True),
]


def draw(layout):
    cell = layout.create_cell("fc_outbuf")
    Row(layout, cell, GATES, PORTS).draw()
    return cell
