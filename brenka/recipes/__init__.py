from brenka.recipes.combinational import RECIPES
