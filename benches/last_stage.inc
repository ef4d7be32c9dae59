* last gain stage as the core sees it: gain_stage_out's 1.25 kohm load behind its 7.8 pF
* output coupling, onto a plate that rests at vss through 12.6 kohm
.subckt last_stage emf plate
Rload emf drain 1.25k
Ccouple drain plate 7.8p
Rplate plate 0 12.6k
.ends last_stage
