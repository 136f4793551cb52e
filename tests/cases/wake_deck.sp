localise case: wake deck
* ============================================================================
* wake_deck.sp  deck with a nested include, for the localise case
* ============================================================================

.include wake_deck_drive.spice
.param vdd_logic=1.2
.param t_enable=20n
vdd vdd 0 dc {vdd}
.end
