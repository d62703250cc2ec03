from brenka.recipes.combinational import RECIPES as COMBINATIONAL
from brenka.recipes.sequential import RECIPES as SEQUENTIAL

RECIPES = {**COMBINATIONAL, **SEQUENTIAL}
