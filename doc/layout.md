# TIA layout

The TIA (`rx_tia`) is drawn by `layout/rx_tia.tcl`, a Magic script that calls the kit's device generators and then
places and wires every device by coordinates. `make layout` runs it and writes `build/layout/rx_tia.gds`.
`make layout-plot` also redraws the picture below from that GDS.

![rx_tia layout](plots/layout_tia.png)

*Layout of rx_tia from `make layout-plot` (GDS written by `layout/rx_tia.tcl`). Left to right: CF, RF, MS, R2,
M2, M1, M3, R1.*

## Devices

Every device is drawn at its schematic size. The two short-channel NMOS devices and the sink are fingered, and
each transistor sits in its own generator guard ring.

| Device | Generator | Drawn as | Net notes |
|---|---|---|---|
| M1 | nfet_01v8 | 2 fingers of 8 x 0.15 um | drain (out) shared between the fingers |
| M2 | nfet_01v8 | 6 fingers of 10 x 0.15 um | gates contacted top and bottom, joined by a metal1 bar |
| M3 | pfet_01v8 | 1 x 0.15 um | n-tap ring tied to vdd |
| MS | nfet_01v8 | 8 fingers of 3.7 x 1 um | drains (in) shared between neighbouring fingers |
| R1 | res_high_po_0p35 | l = 1.5 um | |
| R2 | res_high_po_0p35 | l = 3 um | |
| RF | res_xhigh_po_0p35 | l = 15 um | |
| CF | cap_mim_m3_1 | 20 x 20 um | top plate (metal4) is nbf, bottom plate (metal3) is vss |

MS is drawn as one device with eight fingers, so that neighbouring fingers share their drains. The schematic gives
it the same way (W=29.6 nf=8, the same total width as eight units of 3.7 um) with the drawn junction areas.

## Floorplan and wiring

The devices stand in one row on a common centre line. Each net has its own horizontal metal2 track, and the
device straps (metal1) meet it through vias placed on the track. The tracks, from top to bottom, are fb, out,
in, vdd and vss. The in track runs from the sink's drains to the feedback PMOS (about 22 um), and out runs from
M1's drain to R1 (about 6 um).

The guard rings of MS, M2 and M1 are strapped to vss in metal. The resistors' rings reach vss through the
substrate, because vss is the only ground that taps it. The MIM top plate reaches RF and the sink's gate strap
through a via stack that stands 1.4 um clear of the capacitor (capm.11).

On M1 and M2, metal1 covers only the upper half of each drain. This cuts the coupling from fb and out to the
full-length source straps, at the cost of some local-interconnect resistance in the lower half of each drain.
That resistance is in series with R1 or R2 and is not in the extraction, which is capacitance only.

Ports are labelled on metal in the top cell: vdd, vss, in and out on their metal2 tracks, and nb on RF's upper
head (metal1).

## Results

All figures come from `signoff run signoff/tia.toml` with the extracted netlist (parasitics "c"). The bandwidth
is the `tia` bench's `bw_ghz` (60 uA, photodiode network, transit pole taken out, S2D and first LA stage as load).

| Figure | tt | slow | fast |
|---|---|---|---|
| Bandwidth, 60 uA (GHz) | 2.08 | 1.61 | 2.74 |
| Bandwidth, 10 uA (GHz) | 2.12 | 1.43 | 2.76 |
| Transimpedance at 100 MHz (ohm) | 2225 | 2366 | 2064 |
| Peaking (dB) | 1.63 | 1.72 | 1.21 |

| Figure | Value |
|---|---|
| Area | 1317 um2 |
| Wiring capacitance, all nets | 75.8 fF |
| in, total | 16.4 fF (8.5 to vss) |
| fb, total | 12.0 fF (9.0 to vss) |
| out, total | 3.7 fF |

On the schematic, with its 5 fF wire-load estimates on in and out, the same bench gives 2.22 GHz at tt and
1.73 GHz at slow. Most of the loss on the extraction is fb's capacitance, which the schematic did not estimate.
At ss, 1.71 V and -40 C (`signoff sim signoff/tia.toml tia --corner slow --at temp=-40`, extracted) the
bandwidth is 1.32 GHz (1.06 GHz at 10 uA), against 1.41 GHz on the schematic.

## Checks

`signoff run signoff/tia.toml` passes: DRC is clean in Magic's full rules and in the kit's KLayout deck, the
extraction matches the schematic in LVS, and both planted faults are caught (`tia_booster_via`, a via left out on
the booster's drain, by LVS; `tia_out_track_width`, a 0.1 um metal2 track on out, by DRC). The schematic lost its
two wire-load estimates (5 fF on in and on out) when the lane moved to the extraction, since LVS refuses ideal
elements and the extraction carries the real wiring.

Antenna rules, resistance extraction and mismatch are not checked here.
