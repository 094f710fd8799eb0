* the filter OTA at xota: first-stage outputs and CMFB mirrors under a PMOS Vsg, CM pair and tail sources
.nodeset v(xota.d1p)={vdd-1.15} v(xota.d1n)={vdd-1.15} v(xota.vcmfb)={vdd-1.32} v(xota.dc2)={vdd-1.32}
+ v(xota.cms)=0.9 v(xota.sc1)=0.2 v(xota.sc2)=0.2 v(xota.tail)=0.27 v(xota.vbn)=0.69
