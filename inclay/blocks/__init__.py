# Blocks built from the library's cells
