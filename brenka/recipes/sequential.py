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
    # Two empty slots on the left hold the D and CLK pins; a break stands wherever neighbours share no net.
    order = {
        "pmos": ["|", "|", "MPB", "MPC2", "|", "MPA", "MPC1", "|", "MPI", "|", "MPP1", "|", "MPP2", "|",
                 "MPE", "MPK1", "MPK2", "MPF", "|", "MPQ"],
        "nmos": ["|", "|", "MNB", "MNC2", "|", "MNA", "MNC1", "|", "MNI", "|", "MNP1", "|", "MNP2", "|",
                 "MNE", "|", "|", "MNF", "|", "MNQ"],
    }
    # Metal1 trunk heights in the channel, chosen so that nets that overlap along the row are 0.38 um apart.
    tracks = {"CLK": 2.655, "D": 2.27, "dn": 1.89, "ld": 1.51, "fd": 1.51, "ldn": 1.13, "fdn": 1.13}
    pins = {"D": (0.3, 1.6, 2.10), "CLK": (0.3, 1.12, 2.52)}
    return Recipe("brenka_dfsp_1", ["CLK", "D"], ["Q"], devices, order=order, metal2=True, tracks=tracks,
                  pins=pins)


RECIPES = {recipe.name: recipe for recipe in (dfsp(),)}
