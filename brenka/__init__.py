from brenka.pcells.library import LIBRARY_NAME, register

library = register()
