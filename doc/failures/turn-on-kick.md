# VBDET moves by 0.2 V at gate rise

In sleep the detector's and replica's outputs are discharged to vss and their tails are open, so the pairs' sources follow their drains to ground while the gates stay at VBDET (about 0.55 V). The pairs' channels are then inverted, and their 900 um² of gate hold about 3 pC. At gate rise the sources climb to about 0.4 V, the channels empty, and that charge returns into VBDET and the RF gate. A chain transient at tt (the startup bench, after a full 994-cycle sleep) showed VBDET rising from 0.555 V to 0.79 V within 0.2 us of gate rise and taking about 11 us to come back within 0.3 mV. The RF gate follows VBDET through its 51 kohm bias resistor, so V(RF gate) - V(VBDET) settles as slowly.

The move is common to the detector and the replica, whose gates sit on VBDET and VTHR in the same way, so the decision is not disturbed: the window bench decides correctly from 2.5 us at every corner, also after a full sleep at ss_hot. The startup row, which asks for both nodes within 0.3 mV by 2 us, is not met (10.9 us at tt, 11.5 us at ss_hot, 11.0 us at ss_cold).

Not fixed yet. Holding the pairs' sources at their window level in sleep would draw current through the discharged drains. Ways still open are a VBDET buffer that can sink the 3 pC quickly within the sleep budget, or switches that park the pair's gates and sources together during sleep so that no channel charge is stored.
