"""scampmeas: measurements on the ngspice tables of the scamp benches.

wave      reading wrdata tables, edge crossings, interpolated values
settle    settling time, output common mode and its cycle drift
mainseq   sampled-output error of the main level sequence
noise     input-referred noise from .noise plus the sampled kT/C
"""
