Retiming offset, second LO path
===============================

The second LO path gave the replica part of the ring's load. In the clean-clone run, d was 50.4 to 64.9 ps at tt and 30.1 to 44.0 ps at fast_cold at 4 GHz, and there was still no pulse at slow_cold and slow_hot, because a replica that carries the 4 GHz clock through a loaded latch did not reach the rails at the slow corners.
