parallel rlc tank with broken element lines
Iin 0 tank dc 0 ac 1
Rtank tank 0 459
Ltank tank 0
Ctank tank 0 0 tank 2.84p
Xbuffer tank out nosuch
.end
