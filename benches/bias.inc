* bias current with its 10 Mohm
ibias 0 ibias 10u
rbias ibias 0 10meg
