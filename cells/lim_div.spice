* Limiter divider
.subckt lim_div VDD TAP VSS

* divide by 660/1353, balance at 1.230 V with a 0.6 V reference, 10 Mohm in all
* Two long resistors leave the model's voltage coefficient fewer internal nodes on which an
* operating point can land hundreds of volts away, as one of 30 tt samples did with 41 units.
XRU VDD TAP VSS sky130_fd_pr__res_xhigh_po_0p35 l=693
XRL TAP VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=660

* balance the input pair's capacitance
* The OTA's 0.7 pF at TAP is tied to VDD through the pair's channel and well, so without
* this capacitor TAP follows VOUT almost one to one above 100 kHz. 0.65 pF to VSS keeps the
* ratio within 4 % up to 1 MHz and 6 % at 10 MHz at every corner.
XCL TAP VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18
.ends lim_div
