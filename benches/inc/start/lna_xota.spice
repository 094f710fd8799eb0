* the LNA OTA at xota: first-stage outputs and CMFB mirrors under a PMOS Vsg, CM pair and tail sources
.nodeset v(xota.x1p)={vdd-1.0} v(xota.x1n)={vdd-1.0} v(xota.vcmfb)={vdd-1.32} v(xota.cmr)={vdd-1.32}
+ v(xota.cms)=0.9 v(xota.sc1)=0.2 v(xota.sc2)=0.2 v(xota.tail)=0.3 v(xota.nb)=0.69
