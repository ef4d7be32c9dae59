# The twins' gain check assumed the wrong sign

`gain_models` compares the RF stages with their quasi-static twins and was written to fail when the twins gave less than 0.5 dB more gain than the stages, because that was the sign on the schematics (1.06 to 1.29 dB more). On the drawn chain it failed at every corner: the twins gave 49.62 / 49.31 / 54.39 / 43.61 dB against 53.72 / 53.72 / 58.72 / 47.54 dB with the RF model at tt / ss_hot / ss_cold / ff_hot (`build/signoff/x_rf`).

Cause: the extracted netlists carry every finger as a device of its own with `pre_layout=0`, and on single fingers the kit's quasi-static card gives less gain than its RF card, about 0.4 dB in the input stage and 0.8 to 1.2 dB in each gain stage at tt (a scratch copy of the tt deck printing each section of both chains). Which of the two cards' parameters makes the difference was not traced.

Fix: the check fails only when the two gains are within 0.5 dB of each other, which is what would show that both netlists carry one model. The twins now give the decode rows less gain than the gain row measures, not more.
