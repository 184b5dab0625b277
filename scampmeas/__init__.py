"""scampmeas: measurements on the ngspice tables of the scamp benches.

wave      reading wrdata tables, edge crossings, interpolated values
settle    settling time, output common mode and its cycle drift
mainseq   sampled-output error and output common mode of the main level sequence
noise     input-referred noise from .noise plus the sampled kT/C
spice     ngspice runs of a command bench, around signoff's header and cells
ota       the OTA's parameters for the model (bench ota_model)
caps      the capacitors of the model from the extracted cap_array
model     the real-number model against the transistors (bench model)
spectrum  THD of a coherently sampled sine
"""
