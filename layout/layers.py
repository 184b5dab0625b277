# The kit's GDS layers (layer, datatype) that draw.py draws and rules.py reads.

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
MIM = (36, 0)
VMIM = (129, 0)

# port labels: text on datatype 25 of the port's metal
LABEL_DATATYPE = 25
LABEL = {m: (m[0], LABEL_DATATYPE) for m in (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1)}
