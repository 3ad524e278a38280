* @TITLE@
VDD vdd 0 @VDD@
