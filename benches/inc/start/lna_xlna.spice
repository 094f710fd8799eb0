* the LNA OTA at xlna.xota: first-stage outputs and CMFB mirrors under a PMOS Vsg, CM pair and tail sources
.nodeset v(xlna.xota.x1p)={vdd-1.0} v(xlna.xota.x1n)={vdd-1.0} v(xlna.xota.vcmfb)={vdd-1.32} v(xlna.xota.cmr)={vdd-1.32}
+ v(xlna.xota.cms)=0.9 v(xlna.xota.sc1)=0.2 v(xlna.xota.sc2)=0.2 v(xlna.xota.tail)=0.3 v(xlna.xota.nb)=0.69
