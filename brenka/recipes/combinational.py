from brenka.router import Device, Recipe

N_W = "0.74u"
P_W = "1.12u"


def inverter(name, output, gate, fingers=1, prefix=""):
    """fingers parallel nMOS and pMOS devices driving output from gate."""
    devices = []
    for finger in range(fingers):
        devices.append(Device(f"MN{prefix}{finger}", "nmos", drain=output, gate=gate, source="VSS", w=N_W))
        devices.append(Device(f"MP{prefix}{finger}", "pmos", drain=output, gate=gate, source="VDD", w=P_W))
    return devices


def nand2(copies):
    devices = []
    for copy in range(copies):
        stack = f"n{copy + 1}"
        devices += [Device(f"MNA{copy}", "nmos", drain="Y", gate="A", source=stack, w=N_W),
                    Device(f"MNB{copy}", "nmos", drain=stack, gate="B", source="VSS", w=N_W),
                    Device(f"MPA{copy}", "pmos", drain="Y", gate="A", source="VDD", w=P_W),
                    Device(f"MPB{copy}", "pmos", drain="Y", gate="B", source="VDD", w=P_W)]
    return devices


def nor2(copies):
    devices = []
    for copy in range(copies):
        stack = f"p{copy + 1}"
        devices += [Device(f"MNA{copy}", "nmos", drain="Y", gate="A", source="VSS", w=N_W),
                    Device(f"MNB{copy}", "nmos", drain="Y", gate="B", source="VSS", w=N_W),
                    Device(f"MPA{copy}", "pmos", drain=stack, gate="A", source="VDD", w=P_W),
                    Device(f"MPB{copy}", "pmos", drain="Y", gate="B", source=stack, w=P_W)]
    return devices


def a21oi(copies):
    devices = []
    for copy in range(copies):
        stack = f"n{copy + 1}"
        devices += [Device(f"MNA1{copy}", "nmos", drain="Y", gate="A1", source=stack, w=N_W),
                    Device(f"MNA2{copy}", "nmos", drain=stack, gate="A2", source="VSS", w=N_W),
                    Device(f"MNB1{copy}", "nmos", drain="Y", gate="B1", source="VSS", w=N_W),
                    Device(f"MPA1{copy}", "pmos", drain=f"p{copy + 1}", gate="A1", source="VDD", w=P_W),
                    Device(f"MPA2{copy}", "pmos", drain=f"p{copy + 1}", gate="A2", source="VDD", w=P_W),
                    Device(f"MPB1{copy}", "pmos", drain="Y", gate="B1", source=f"p{copy + 1}", w=P_W)]
    return devices


def a21oi_2():
    """Two a21oi_1 networks in parallel that share the pMOS node between the A pair and the B1 device.

    Strips B1 B1 A2 A1 A1 A2 share diffusion without a break: each input's devices sit side by side in both
    rows except A2's, whose two gates are joined in Metal1 over the edge of the pMOS strip. The nMOS stack
    nodes n1 and n2 stay apart, each a series pair of its own.
    """
    n, p = "nmos", "pmos"
    devices = [
        Device("MNB0", n, "Y", "B1", "VSS", N_W), Device("MNB1", n, "Y", "B1", "VSS", N_W),
        Device("MNA20", n, "n1", "A2", "VSS", N_W), Device("MNA10", n, "Y", "A1", "n1", N_W),
        Device("MNA11", n, "Y", "A1", "n2", N_W), Device("MNA21", n, "n2", "A2", "VSS", N_W),
        Device("MPB0", p, "Y", "B1", "p1", P_W), Device("MPB1", p, "Y", "B1", "p1", P_W),
        Device("MPA20", p, "p1", "A2", "VDD", P_W), Device("MPA10", p, "p1", "A1", "VDD", P_W),
        Device("MPA11", p, "p1", "A1", "VDD", P_W), Device("MPA21", p, "p1", "A2", "VDD", P_W)]
    order = {n: ["MNB0", "MNB1", "MNA20", "MNA10", "MNA11", "MNA21"],
             p: ["MPB0", "MPB1", "MPA20", "MPA10", "MPA11", "MPA21"]}
    # Columns from the left. nMOS: VSS Y VSS n1 Y n2 VSS; pMOS: p1 Y p1 VDD p1 VDD p1. The Y wire crosses the
    # nMOS columns at the strip's top and A2 crosses the pMOS columns at its bottom, so the columns that they
    # pass keep their contacts at the far end; p1 joins its columns above Y's pMOS contacts and below VDD's.
    cuts = {n: [1, 2, 1, None, -2, None, 1], p: [3, -2, 3, 1, 2, 1, 2]}
    # A1's gates lie between A2's, under A2's wire, so A1's pin is a piece in the channel over two Metal2 tracks.
    pins = {"A1": (2.255, 3.025, 1.68)}
    return Recipe("brenka_a21oi_2", ["A1", "A2", "B1"], ["Y"], devices, order=order, cuts=cuts, pins=pins)


RECIPES = {recipe.name: recipe for recipe in (
    Recipe("brenka_inv_1", ["A"], ["Y"], inverter("brenka_inv_1", "Y", "A")),
    Recipe("brenka_inv_2", ["A"], ["Y"], inverter("brenka_inv_2", "Y", "A", fingers=2)),
    Recipe("brenka_buf_1", ["A"], ["X"], inverter("", "n1", "A", prefix="I") + inverter("", "X", "n1", prefix="O")),
    Recipe("brenka_buf_2", ["A"], ["X"], inverter("", "n1", "A", prefix="I") + inverter("", "X", "n1", 2, "O")),
    Recipe("brenka_nand2_1", ["A", "B"], ["Y"], nand2(1)),
    Recipe("brenka_nand2_2", ["A", "B"], ["Y"], nand2(2)),
    Recipe("brenka_nor2_1", ["A", "B"], ["Y"], nor2(1)),
    Recipe("brenka_nor2_2", ["A", "B"], ["Y"], nor2(2)),
    Recipe("brenka_a21oi_1", ["A1", "A2", "B1"], ["Y"], a21oi(1)),
    a21oi_2(),
    Recipe("brenka_tiehi", [], ["L_HI"], [
        Device("MN0", "nmos", drain="lo", gate="lo", source="VSS", w="0.42u"),
        Device("MP0", "pmos", drain="L_HI", gate="lo", source="VDD", w="0.84u")]),
    Recipe("brenka_tielo", [], ["L_LO"], [
        Device("MN0", "nmos", drain="L_LO", gate="hi", source="VSS", w="0.42u"),
        Device("MP0", "pmos", drain="hi", gate="hi", source="VDD", w="0.84u")]),
    Recipe("brenka_fill_1", [], [], [], sites=1),
    Recipe("brenka_fill_2", [], [], [], sites=2),
    Recipe("brenka_fill_4", [], [], [], sites=4),
)}
