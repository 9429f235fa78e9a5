* Pohdem frequency doubler

* The doubler is one leaf cell, doubler, with the ports VDD VSS IN TRIG IB, so this
* level adds nothing to it.
