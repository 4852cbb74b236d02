* hand-written cases for the cdl conversion

.SUBCKT nokit__pass A G VGND VNB VPB VPWR Y
*.PININFO A:I G:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y G A VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MN1 Y G A VNB nfet_01v8 m=1 w=0.41 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MP0 Y VGND A VPB pfet_01v8_hvt m=1 w=0.36 l=0.18 mult=1
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MN2 Y A VGND VNB nfet_01v8 m=3 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS

.SUBCKT nokit__extra A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 nokit=1
.ENDS

.SUBCKT nokit__resistor A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
rI0 A Y sky130_fd_pr__res_generic_po
.ENDS

.SUBCKT nokit__half A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 m=1.5 w=0.42 l=0.15 mult=1
.ENDS
