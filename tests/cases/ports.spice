* PORTS
* As on the test board, but the load is noiseless too, so that the noise figure is the network's alone.
rsource rfsrc rfin 50 noisy=0
vport2 port2 0 dc 0
rload rfout port2 50 noisy=0
