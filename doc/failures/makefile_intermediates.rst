Symbols deleted as intermediate files
=====================================

The netlist rule depended on the generated symbols, so make treated them as
intermediate files and deleted them after the build. The next xschem run
then failed to find its symbols. The Makefile now marks every target as
secondary.
