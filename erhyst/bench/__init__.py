# Benches of single cells
