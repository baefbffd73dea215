* Error-slicer clock: one inverter on clk_ib, so that the error slicer samples a fixed time after the data slicer d0
* clk_ib falls where clk_i rises (both come from the same crossing of the interpolator's output), so clk_e rises one
* inverter delay after clk_i. The sign-sign MM loop settles the error samples where the pulse's postcursor equals
* its precursor, and the data slicers sit that delay earlier in the eye. That point lies from about 8 ps before the
* eye centre (slow) to 105 ps after it (fast), while an inverter is slowest at slow, so the delay is kept short
* enough for slow and fast still gains from it (DR-14).
.subckt rx_edly vdd vss clkb clk_e

XMN clk_e clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak: only the falling edge, which resets the slicer, and a high trip point
XMP clk_e clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8x NMOS: starts on clk_ib's falling edge early; about 26 / 38 / 48 ps at fast / tt / slow in the lane
CW clk_e vss 5f $ wire load, to the error slicer
.ends rx_edly
