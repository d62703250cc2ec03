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
    order = {
        "pmos": ["MPI", "MPP2", "|", "MPC1", "MPA", "|", "MPB", "MPC2", "|", "MPP1", "|", "MPE", "MPK1", "MPK2", "MPF",
                 "|", "MPQ"],
        "nmos": ["MNI", "|", "|", "MNC1", "MNA", "|", "MNB", "MNC2", "|", "MNP1", "MNF", "MNE", "MNP2", "|", "|",
                 "|", "MNQ"],
    }
    return Recipe("brenka_dfsp_1", ["CLK", "D"], ["Q"], devices, order=order, metal2=True)


RECIPES = {recipe.name: recipe for recipe in (dfsp(),)}
