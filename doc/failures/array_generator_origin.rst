Fine resistor row drawn over the coarse row
===========================================

The first resistor array moved the box to the fine row's place before each
call of the kit's res_high_po generator. The generator resets the box and
always draws at the origin of the edit cell, so the fine segments landed
in the middle of the coarse row, where netgen found shorted and split
resistors. The fine row is now drawn into a cell of its own and placed by
its origin below the coarse row.
