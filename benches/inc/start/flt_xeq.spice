* the filter OTA at xeq.xota: first-stage outputs and CMFB mirrors under a PMOS Vsg, CM pair and tail sources
.nodeset v(xeq.xota.d1p)={vdd-1.15} v(xeq.xota.d1n)={vdd-1.15} v(xeq.xota.vcmfb)={vdd-1.32} v(xeq.xota.dc2)={vdd-1.32}
+ v(xeq.xota.cms)=0.9 v(xeq.xota.sc1)=0.2 v(xeq.xota.sc2)=0.2 v(xeq.xota.tail)=0.27 v(xeq.xota.vbn)=0.69
