.nodeset v(xdut.ibn)={vdd-1.09} v(xdut.ibop)={vdd-1.05} v(xdut.ibp)={vdd-1.09} v(xdut.ibs)=0.81
.nodeset v(xdut.ibsv)={vdd-0.83} v(xdut.trn)={vdd-0.91} v(xdut.trp)={vdd-0.91} v(xdut.xbias.cas_unit)={vdd/2-0.67}
.nodeset v(xdut.xbias.inx)=0.30 v(xdut.xbias.mu)=0.00 v(xdut.xbias.nu)=0.32 v(xdut.xbias.op)=0.32
.nodeset v(xdut.xbias.pu)=0.32 v(xdut.xbias.su)=0.30 v(xdut.xbias.sv)=0.32 v(xdut.xcore.xcn.casn)={vdd/2+0.05}
.nodeset v(xdut.xcore.xcn.casp)={vdd/2+0.02} v(xdut.xcore.xcn.casptop)={vdd-0.67} v(xdut.xcore.xcn.col1)={vdd/2-0.00} v(xdut.xcore.xcn.colc)={vdd-0.99}
.nodeset v(xdut.xcore.xcn.colq)={vdd-1.01} v(xdut.xcore.xcn.colx)={vdd-0.67} v(xdut.xcore.xcn.emit1)={vdd/2-0.68} v(xdut.xcore.xcn.mid)={vdd/2-0.00}
.nodeset v(xdut.xcore.xcn.nbias)=0.80 v(xdut.xcore.xcn.srcin)={vdd-0.00} v(xdut.xcore.xcn.srcout)={vdd-0.00} v(xdut.xcore.xcn.top)={vdd-0.97}
.nodeset v(xdut.xcore.xcn.zsink)=0.74 v(xdut.xcore.xcn.zsrc)={vdd-0.66} v(xdut.xcore.xcp.casn)={vdd/2+0.05} v(xdut.xcore.xcp.casp)={vdd/2+0.02}
.nodeset v(xdut.xcore.xcp.casptop)={vdd-0.67} v(xdut.xcore.xcp.col1)={vdd/2-0.00} v(xdut.xcore.xcp.colc)={vdd-0.99} v(xdut.xcore.xcp.colq)={vdd-1.01}
.nodeset v(xdut.xcore.xcp.colx)={vdd-0.67} v(xdut.xcore.xcp.emit1)={vdd/2-0.68} v(xdut.xcore.xcp.mid)={vdd/2-0.00} v(xdut.xcore.xcp.nbias)=0.80
.nodeset v(xdut.xcore.xcp.srcin)={vdd-0.00} v(xdut.xcore.xcp.srcout)={vdd-0.00} v(xdut.xcore.xcp.top)={vdd-0.97} v(xdut.xcore.xcp.zsink)=0.74
.nodeset v(xdut.xcore.xcp.zsrc)={vdd-0.66} v(xdut.xcore.xop.cms)={vdd/2-0.00} v(xdut.xcore.xop.cmsd_n)={vdd/2+0.47} v(xdut.xcore.xop.cmsd_p)={vdd/2+0.47}
.nodeset v(xdut.xcore.xop.foldn)={vdd-0.44} v(xdut.xcore.xop.foldp)={vdd-0.44} v(xdut.xcore.xop.lvtop)={vdd/2-0.19} v(xdut.xcore.xop.nb_mid)={vdd-0.45}
.nodeset v(xdut.xcore.xop.ref_mid)={vdd-0.44} v(xdut.xcore.xop.refd)={vdd/2+0.48} v(xdut.xcore.xop.sb_low)=0.41 v(xdut.xcore.xop.sb_mid)={vdd-0.45}
.nodeset v(xdut.xcore.xop.sinkn)=0.41 v(xdut.xcore.xop.sinkp)=0.41 v(xdut.xcore.xop.tailc)=0.81 v(xdut.xcore.xop.tailf)=0.78
.nodeset v(xdut.xcore.xop.tails)=0.77 v(xdut.xcore.xop.vbn)={vdd/2-0.74} v(xdut.xcore.xop.vbs)={vdd/2-0.72} v(xdut.xcore.xop.vcn)={vdd/2-0.34}
.nodeset v(xdut.xcore.xop.vcp)={vdd/2+0.20} v(xdut.xcore.xop.vlift)={vdd-1.06} v(xdut.xcore.xop.vref)={vdd/2-0.31} v(xdut.xcore.xop.vsp)={vdd/2-0.44}
.nodeset v(xdut.xcore.xsv.da)={vdd-0.62} v(xdut.xcore.xsv.nb)=0.60 v(xdut.xcore.xsv.ta)={vdd/2-0.69} v(xdut.xcore.xsv.tb)={vdd/2-0.69}
.nodeset v(xdut.xcore.xsv.vcm)={vdd/2-0.00}
