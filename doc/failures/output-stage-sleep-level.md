# Output stage sank to ground in sleep

With the header switch open, the last gain stage's NMOS pulled its output to about 70 mV during sleep. At gate rise the output stepped back up by 0.42 V, and that step went through the 3 pF coupling capacitor onto the detector's RF gate.

Fix: the output stage got an NMOS foot switch on en, so the pair floats between its two open switches, and a weak always-on self-biased inverter (l=20u) on its output that holds the output near its window level. The step fell to 80 mV at tt (118 mV at ss_cold, -90 mV at ff_hot), at a cost of about 0.2 uA of sleep current at ff_hot.
