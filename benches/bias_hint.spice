* Start-up node of each bias chain (this cell's and the next cell's): near 0 V in operation. The
* hint keeps the operating-point search away from the chain's resting state, where it failed at
* fast_hot with the settling fault planted.
.nodeset v(xdut.xbias.su)=0 v(xload.xbias.su)=0
