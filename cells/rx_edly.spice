* Error-slicer clock: one inverter on clk_ib, so that the error slicer samples a fixed time after the data slicer d0
* clk_ib falls where clk_i rises (both come from the same crossing of the interpolator's output), so clk_e rises one
* inverter delay after clk_i. The sign-sign MM loop settles the error samples where the pulse's postcursor equals
* its precursor, 0.03 to 0.21 UI after the eye centre over the corners (DR-14); the loop closes through the error
* samples, so the data slicers sit that delay earlier in the eye.
.subckt rx_edly vdd vss clkb clk_e

XMN clk_e clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ into one slicer's clock input alone: about 47 / 53 / 60 ps at fast / tt / slow on a bench with 60 ps input edges
XMP clk_e clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2x NMOS: the rising edge, on which the slicer decides, about as fast as the falling one
CW clk_e vss 5f $ wire load, to the error slicer
.ends rx_edly
