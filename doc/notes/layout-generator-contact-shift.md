# Device offset when one gate contact is left out

The bit inverters use one gate contact per device (topc 0 on the pFET, botc 0 on the nFET), so that the source can be strapped straight to the guard ring. Placed by their nominal centres, they gave 48 Magic errors "Metal1 spacing < 0.14um (met1.2)" and 24 "Metal1 minimum area < 0.083um^2 (met1.6)" at the gate pads. Without the second contact the generator moves the device inside its cell, by 0.18 um for the 1 um pFET and 0.155 um for the 0.5 um nFET, and draws the guard ring closer.

The cells are now placed by these measured offsets, and the straps meet the ring where the generator draws it. The string switch (botc 0) is handled the same way.
