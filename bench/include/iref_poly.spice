* IREF FROM 1.2 V ACROSS POLY
* The voltage-mode decks draw IREF as a host would make it: 1.2 V across a kit resistor of R_REF's type
* (res_high_po, 1.41 um wide), 120 kOhm at tt, mirrored out of the IREF pin. So V_cv = code x 1.2 V x
* R_REF / (8 x R_BIAS) follows the ratio of two resistors of one type and not the sheet resistance.
* The current-mode decks keep the ideal 10 uA.
vbg bg 0 1.2
xrbias bg bgm 0 sky130_fd_pr__res_high_po_1p41 L=519.84 mult=1 m=1 $ 120 kOhm at tt with its heads, 19.2 x R_REF
vbgm bgm 0 0
firef iref 0 vbgm 1
