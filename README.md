# gucap

gucap draws, characterises and signs off decoupling-capacitor standard cells for SKY130. The cells sit in the 2.72 um row template of sky130_fd_sc_hd and abut its cells. Every layout is generated from source with gdstk, from one rule table and the nwell and implant edges read from the kit's GDS.

## 1 Cells

The library holds the cells in the following table. Widths are in 0.46 um sites.

| cell | sites | circuit |
|---|---|---|
| gu_fill_3 | 3 | bare row template: rails, wells and implants |
| gu_xdecap_4 | 4 | cross-coupled N+P decap, one finger a device, start-up aid |
| gu_xdecap_8 | 8 | cross-coupled N+P decap, two fingers a device, start-up aid |
| gu_xdecap_16 | 16 | two groups of the 8-site circuit |

The ports are VPWR, VGND, VPB and VNB, in that order, in the schematic, the LEF and the Verilog. The design review and its record of findings are in doc/design_review.rst.

## 2 Set-up and test

The project needs the EDA tools of the machine (ngspice, Magic, Netgen, KLayout, OpenROAD) with the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. Python packages are installed into build/venv from PyPI.

```
make lib     # every cell, view, extraction and Liberty file, under build/
make test    # the same, then pytest and the whole sign-off
```

`make gds CELL=NAME` rewrites one cell's GDS, `make sizing` reruns the start-up aid sweep of doc/design_review.rst, and `make update` copies the built LEF, Verilog, Liberty and cell table over the committed ones.

## 3 Sign-off

Sign-off is `signoff run signoff/gucap.toml`, configured in signoff/gucap.toml. signoff/gucap.limits.toml is the specification and a locked copy. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the one list of what is not met or not built yet, and CI prints it.
