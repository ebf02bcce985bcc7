* Centre-tapped tank coil
* Not a drawn cell: the tank coil stays a plain-element pi model outside vco_core.

* ITOP and IBOT, each half's current from its first node, apply only to a transient with uic
* K and LHALF move the common-mode resonance in the ratio sweep, which keeps LHALF (1 + K) at 0.84 nH
.subckt coil TP TN CT itop=0 ibot=0 k=0.40 lhalf=0.60n

* half from TP to the centre tap
* 0.60 nH each half, 1.68 nH differential with k = 0.40
ltop TP mtop {lhalf} ic={itop}
* 2.11 ohm a half sets a differential Q of 10 at 4 GHz and 27 C
rtop mtop CT coilwire 2.11
* 25 fF end capacitance of each pi section
ctopp TP 0 25f
ctopc CT 0 25f

* half from the centre tap to TN
lbot CT mbot {lhalf} ic={ibot}
rbot mbot TN coilwire 2.11
cbotc CT 0 25f
cbotn TN 0 25f

* copper loss referred to 27 C
.model coilwire r (tc1=3.9e-3 tnom=27)

* couple the halves
kcoil ltop lbot {k}

.ends coil
