* starting point of the core's running state; the self-biased core has a zero-current solution too,
* and gmin stepping alone can fail to reach the running one with mismatch at slow_cold
.nodeset v(xdut.ta)=0.7 v(xdut.xcore.tb)=0.7 v(xdut.xcore.rb)=0.66 v(xdut.ng)=1.45
+ v(xdut.pg)={vdd - 1.1} v(xdut.pc)={vdd - 1.5}
