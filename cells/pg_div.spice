* Power-good divider
.subckt pg_div VDD TAPR TAPF VSS

* divide VDD to 0.545 (TAPR) and 0.588 (TAPF), 10 Mohm in all
* TAPR reaches 0.6 V at 1.10 V and TAPF at 1.02 V.
XRTOP VDD TAPF VSS sky130_fd_pr__res_xhigh_po_0p35 l=558
XRMID TAPF TAPR VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRBOT TAPR VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=739

* speed up the falling tap, 0.8 pF across the top resistor
* The tap sees about 2.4 Mohm against the comparator's input, which lagged a store falling
* at 0.2 V/us by about 0.14 V. The capacitor carries a fast fall straight to TAPF.
XCTOP TAPF VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* add estimated wire loads
CWIRE_TAPF TAPF VSS 3f
CWIRE_TAPR TAPR VSS 3f
.ends pg_div
