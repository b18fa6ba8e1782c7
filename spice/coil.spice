* Tank coil: series L and R between the ports, oxide C and substrate R to vssa on each side
.subckt coil p n vssa
Lser p mid 1.5n
* Q = 10 at 3.6 GHz: 2*pi*3.6G*1.5n/10
Rser mid n 3.393
* oxide under each half of the spiral
Coxp p subp 40f
Rsubp subp vssa 300
Coxn n subn 40f
Rsubn subn vssa 300
.ends coil
