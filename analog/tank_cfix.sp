* ----------------------------------------------------------------------------
* tank_cfix.sp : fixed side capacitance returned to m
* ----------------------------------------------------------------------------
* Centres the coarse range on 1.6 GHz at tt. With 2.0 nH the side
* capacitance runs from 7.8 pF (coarse 0, fine 0, 1.80 GHz) to 12.5 pF
* (coarse 31, fine full scale, 1.42 GHz). Of the 9.9 pF at 1.6 GHz,
* 7.4 pF returns to m (this MIM and the coarse bank).
*   2 fF/um2 x 49.65^2 = 4.93 pF a side

.subckt tank_cfix xp xn m

XCp  xp m  sky130_fd_pr__cap_mim_m3_1  w=49.50 l=49.50
XCn  xn m  sky130_fd_pr__cap_mim_m3_1  w=49.50 l=49.50

.ends tank_cfix
