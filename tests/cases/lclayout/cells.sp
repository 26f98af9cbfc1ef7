* lclayout input netlists (lclayout's format): M elements, 3 terminals + body, model names
* nfet_01v8 / pfet_01v8 (lclayout decides NMOS/PMOS from the model's first letter, so the kit's
* full device names cannot be used here; the LVS schematics beside this file use them).
* Widths avoid routing rows within 0.145 um of a diffusion edge (see tech/lclayout_tech.py):
* nfet strip 0.33..0.33+W, pfet strip 3.00-W..3.00.
* NAND2: two poly contacts of different nets on neighbouring gates (0.48 apart) must sit two
* rows (0.74) apart to keep their 0.27 pads at the relaxed poly space 0.25; only with W = 0.42
* on both strips do three contact rows (1.295, 1.665, 2.035) fit between the diffusions.
.subckt ug130_cml__lc_inv_1 A Y VGND VPWR
M0 Y A VGND VGND nfet_01v8 W=0.42u L=0.15u
M1 Y A VPWR VPWR pfet_01v8 W=0.79u L=0.15u
.ends

.subckt ug130_cml__lc_nand2_1 A B Y VGND VPWR
M0 Y A n1 VGND nfet_01v8 W=0.42u L=0.15u
M1 n1 B VGND VGND nfet_01v8 W=0.42u L=0.15u
M2 Y A VPWR VPWR pfet_01v8 W=0.42u L=0.15u
M3 Y B VPWR VPWR pfet_01v8 W=0.42u L=0.15u
.ends
