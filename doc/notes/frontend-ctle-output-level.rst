CTLE output common mode at the slow corner
==========================================

The first CTLE set its output common mode through a shared resistor from vdd to the top of both load resistors, sized for 1.14 V at the typical corner. At the slow corner (1.71 V, high resistor corner) the same current gave 0.95 V, well below the level that the NMOS-input samplers are meant to see, because the lower supply and the 14 % higher sheet resistance both pull the level down.

The shared resistor was reduced from about 184 to about 150 ohm, which moves the output common mode to 1.20 V at typical, 1.02 V at slow and 1.38 V at fast with an ideal 50 uA reference. Only common-mode current flows in this resistor, so the differential gain and peaking did not change. The slow-corner level is still below 1.1 V.
