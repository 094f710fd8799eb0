* the filter OTA at xbq.xota: first-stage outputs and CMFB mirrors under a PMOS Vsg, CM pair and tail sources
.nodeset v(xbq.xota.d1p)={vdd-1.15} v(xbq.xota.d1n)={vdd-1.15} v(xbq.xota.vcmfb)={vdd-1.32} v(xbq.xota.dc2)={vdd-1.32}
+ v(xbq.xota.cms)=0.9 v(xbq.xota.sc1)=0.2 v(xbq.xota.sc2)=0.2 v(xbq.xota.tail)=0.27 v(xbq.xota.vbn)=0.69
