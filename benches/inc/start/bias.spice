* the bias at xbias and the OTAs' bias inputs: the PMOS gate and the inputs under a PMOS Vsg
.nodeset v(xbias.pbias)={vdd-1.32} v(xbias.nbias)=0.72 v(xbias.vcas)=0.99 v(xbias.n1)=0.23
+ v(xbias.no_lna)=0.23 v(xbias.no_eq)=0.23 v(xbias.no_bq)=0.23 v(xbias.x)=0.02
+ v(ib_lna)={vdd-1.2} v(ib_eq)={vdd-1.26} v(ib_bq)={vdd-1.26}
