from brenka.router import Device, Recipe


def dfsp():
    """The single-phase adaptive-coupling flip-flop: leader with pMOS pass devices, follower with nMOS ones."""
    n, p = "nmos", "pmos"
    devices = [
        Device("MNI", n, "dn", "D", "VSS", "0.3u"),
        Device("MPI", p, "dn", "D", "VDD", "0.5u"),
        Device("MPP1", p, "ld", "CLK", "D", "0.3u"),
        Device("MPP2", p, "ldn", "CLK", "dn", "0.3u"),
        Device("MNA", n, "ldx", "ld", "VSS", "0.42u"),
        Device("MPA", p, "ldx", "ld", "VDD", "0.5u"),
        Device("MNB", n, "ldnx", "ldn", "VSS", "0.42u"),
        Device("MPB", p, "ldnx", "ldn", "VDD", "0.5u"),
        Device("MNC1", n, "ldn", "D", "ldx", "0.3u"),
        Device("MPC1", p, "ldn", "D", "ldx", "0.5u"),
        Device("MNC2", n, "ld", "dn", "ldnx", "0.3u"),
        Device("MPC2", p, "ld", "dn", "ldnx", "0.5u"),
        Device("MPKL1", p, "ld", "ldn", "VDD", "0.3u"),
        Device("MPKL2", p, "ldn", "ld", "VDD", "0.3u"),
        Device("MNP1", n, "fd", "CLK", "ld", "0.42u"),
        Device("MNP2", n, "fdn", "CLK", "ldn", "0.42u"),
        Device("MNE", n, "fdn", "fd", "VSS", "0.3u"),
        Device("MPE", p, "fdn", "fd", "pu1", "0.3u"),
        Device("MPK1", p, "pu1", "VSS", "VDD", "0.3u"),
        Device("MNF", n, "fd", "fdn", "VSS", "0.3u"),
        Device("MPF", p, "fd", "fdn", "pu2", "0.3u"),
        Device("MPK2", p, "pu2", "VSS", "VDD", "0.3u"),
        Device("MNQ", n, "Q", "fdn", "VSS", "0.74u"),
        Device("MPQ", p, "Q", "fdn", "VDD", "1.12u"),
    ]
    # Two empty slots on the left hold the D and CLK pins. The leader keepers share VDD between the two halves
    # of the leader, and their nMOS slots stay empty.
    order = {
        "pmos": ["|", "|", "MPA", "MPC1", "MPKL2", "MPKL1", "MPC2", "MPB", "MPI", "|", "MPP1", "|", "MPP2", "|",
                 "MPE", "MPK1", "MPK2", "MPF", "|", "MPQ"],
        "nmos": ["|", "|", "MNA", "MNC1", "|", "|", "MNC2", "MNB", "MNI", "|", "MNP1", "|", "MNP2", "|",
                 "MNE", "|", "|", "MNF", "|", "MNQ"],
    }
    # Long nets with a trunk in the channel; D and CLK enter as pin pieces at the left end
    trunks = ["CLK", "D", "dn", "ld", "ldn", "fd", "fdn"]
    return Recipe("brenka_dfsp_1", ["CLK", "D"], ["Q"], devices, order=order, metal2=True, trunks=trunks)


RECIPES = {recipe.name: recipe for recipe in (dfsp(),)}
