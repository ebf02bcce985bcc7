# Inverter sources reaching VSS only through the substrate

The sign-off LVS failed with "the device at (-3.6, -57.9) reaches the rest of its net only through the well or substrate: join them with metal", while netgen on a plain Magic extraction matched. The inverter nFET sources were strapped to their guard rings and the rings joined by a metal1 bar, but the metal1 spine that takes this bar to the ground track stopped 0.76 um short of its via1. Netgen found no fault because every p-tap of the cell lands on the one substrate node, which is VSS.

The spine now runs onto the via. Run the sign-off LVS rather than netgen alone for this class of fault.
