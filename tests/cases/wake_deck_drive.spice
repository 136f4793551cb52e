* ============================================================================
* wake_deck_drive.spice  included by wake_deck.sp
* ============================================================================
.include sg13g2_stdcell.spice
xdrive_case a b sg13g2_buf_2
