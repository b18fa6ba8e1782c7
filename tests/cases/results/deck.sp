test input: a deck that holds the cell cp
* xcomment a b cp
xpump up dn out vdda vssa cp
xfilter out vctrl vdda vssa lf
.end
