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


def a21oi_buffered():
    """The a21oi_1 network, an inverter and a two-finger output inverter: twelve devices and twice the drive."""
    core = [Device(d.name, d.kind, "n2" if d.drain == "Y" else d.drain, d.gate, "n2" if d.source == "Y" else d.source,
                   d.w) for d in a21oi(1)]
    return core + inverter("", "n3", "n2", prefix="I") + inverter("", "Y", "n3", 2, "O")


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
    Recipe("brenka_a21oi_2", ["A1", "A2", "B1"], ["Y"], a21oi_buffered()),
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
