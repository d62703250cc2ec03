from brenka.router import Device, Recipe

# INVERTER
INV_1 = Recipe(
    name="brenka_inv_1",
    inputs=["A"],
    outputs=["Y"],
    devices=[
        Device("MN0", "nmos", drain="Y", gate="A", source="VSS", w="0.74u"),
        Device("MP0", "pmos", drain="Y", gate="A", source="VDD", w="1.12u"),
    ],
)

# NAND2
NAND2_1 = Recipe(
    name="brenka_nand2_1",
    inputs=["A", "B"],
    outputs=["Y"],
    devices=[
        Device("MN0", "nmos", drain="Y", gate="A", source="n1", w="0.74u"),
        Device("MN1", "nmos", drain="n1", gate="B", source="VSS", w="0.74u"),
        Device("MP0", "pmos", drain="Y", gate="A", source="VDD", w="1.12u"),
        Device("MP1", "pmos", drain="Y", gate="B", source="VDD", w="1.12u"),
    ],
)

RECIPES = {recipe.name: recipe for recipe in (INV_1, NAND2_1)}
