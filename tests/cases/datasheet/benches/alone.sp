* Drawn core alone
XDUT in out vdd 0 CORE
.end
