* ngspice start-up file of the kit decks
* The kit decks run with the compatibility mode that signoff sets for SKY130.
set ngbehavior=hsa
