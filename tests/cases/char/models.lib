* Test device models: level-1 MOSFETs that load at once, for harness tests only

.lib tt
.model nch nmos level=1 vto=0.45 kp=250u gamma=0.4 phi=0.8 lambda=0.05 tox=4n cgso=0.3n cgdo=0.3n cj=1m cjsw=0.1n
.model pch pmos level=1 vto=-0.45 kp=80u gamma=0.4 phi=0.8 lambda=0.05 tox=4n cgso=0.3n cgdo=0.3n cj=1m cjsw=0.1n
.endl tt
