* a MOS model outside the swept types
.subckt other_model A Y VGND VNB
XM1 Y A VGND VNB nokit__nfet_01v8 w=0.42 l=0.15
.ends
