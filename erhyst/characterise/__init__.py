# Characterisation of the cells
