# vcm headers leaked in power-down

The PMOS headers of the vcm dividers had L = 0.15 um. The gm/ID tables give about 34 nA/um of off current for such a device at ff_hot, so the 8 um fast header alone would have drawn about 0.3 uA in power-down, a tenth of the whole 3 uA limit.

Fix: the slow header is 3/1 um and the fast header 8/0.5 um, with the fast footer at 0.5 um to match. vcm moved by under 1 mV.
