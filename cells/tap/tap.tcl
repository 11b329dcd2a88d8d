# tap: well taps, two sites wide so the tap diffusion keeps its implant
# enclosure (0.125) inside the cell and 0.30 to any neighbour's diffusion.
nl::cell_tap tap 2
