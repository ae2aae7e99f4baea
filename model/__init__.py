"""INVAL's read model: the bitline split at sense enable, the latch split when iso
closes and the read-failure rate of a bit, for a read of 0 and of 1 (plan "Model";
design review R6, R20). `python3 -m model` is signoff's command bench "model";
notes/model.md gives the equations, how each parameter is measured and the figures.

    equations.py  one function an equation
    blocks.py     the block runs that give the parameters, at signoff's corner
    spice.py      decks into the run folder, ngspice, reading the results back
    curves.py     the datasheet's failure-rate curves (make model-curves)
"""
