Layout drawn over the previous run's cell
=========================================

Magic's load command reads a cell that already exists in the working
folder, so a second run of a layout script drew the whole array again on
top of the last one. This showed as leftover geometry of an older script
in the extracted netlist. Each array script now deletes its .mag files
before it loads the cell.
