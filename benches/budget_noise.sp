budget: drain noise of the ring devices on one node at the bias points of its cycle
.include header.inc

* Each copy of a device has its terminals held at one bias point, and a CCVS reads its drain
* current, so every output is one device's noise current in A/rtHz.
Vin in 0 dc 0 ac 1
Rin in 0 1k
.include fixtures.inc

.control
.include analyses.inc
.endc
.end
