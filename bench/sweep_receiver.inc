* decision as a share of its swing, and the network's differential output
Xdut a b ro en fs can hold ibias vdda vccd 0 cusp_receiver
Xload ro vccd 0 bench_load
Bdecide decide 0 v=v(ro)/v(vccd)
Bnet dnet 0 v=v(xdut.xcore_inp)-v(xdut.xcore_inn)
.save v(ab) v(diff) v(decide) v(dnet)
