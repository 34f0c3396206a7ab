* CML LO from 50 Ohm per side: 0.9 V common mode, 0.3 V peak per side, 25 ps edges.
* At t = 0 LOP is low and LON high, which is the held LO phase of the .ac runs.
VLOP lops 0 PULSE(0.6 1.2 0 25p 25p {0.5/flo-25p} {1/flo})
VLON lons 0 PULSE(1.2 0.6 0 25p 25p {0.5/flo-25p} {1/flo})
RLOP lops lop 50
RLON lons lon 50
