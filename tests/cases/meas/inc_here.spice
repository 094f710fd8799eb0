* an include file of the loop_deck.sp case
