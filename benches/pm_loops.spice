* follower loop breaks and the double-injection runs, shared by the pm benches
* loop breaks, closed at DC through each series source
vinj1 fb1 w1 dc 0 ac 0
iinj1 0 w1 dc 0 ac 0
vinj2 fb2 w2 dc 0 ac 0
iinj2 0 w2 dc 0 ac 0
vinj3 fb3 w3 dc 0 ac 0
iinj3 0 w3 dc 0 ac 0
vinj4 fb4 w4 dc 0 ac 0
iinj4 0 w4 dc 0 ac 0

.control
save v(w1) v(fb1) v(w2) v(fb2) v(w3) v(fb3) v(w4) v(fb4) i(vinj1) i(vinj2) i(vinj3) i(vinj4)

* voltage injection gives tv = -v(w)/v(fb), current injection ti = i_w/i_fb
alter vinj1 acmag=1
ac dec 50 10k 100meg
let tv = -v(w1)/v(fb1)
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 50 10k 100meg
let ti = (1 + i(vinj1))/(-i(vinj1))
alter iinj1 acmag=0

alter vinj2 acmag=1
ac dec 50 10k 100meg
let tv = -v(w2)/v(fb2)
alter vinj2 acmag=0
alter iinj2 acmag=1
ac dec 50 10k 100meg
let ti = (1 + i(vinj2))/(-i(vinj2))
alter iinj2 acmag=0

alter vinj3 acmag=1
ac dec 50 10k 100meg
let tv = -v(w3)/v(fb3)
alter vinj3 acmag=0
alter iinj3 acmag=1
ac dec 50 10k 100meg
let ti = (1 + i(vinj3))/(-i(vinj3))
alter iinj3 acmag=0

alter vinj4 acmag=1
ac dec 50 10k 100meg
let tv = -v(w4)/v(fb4)
alter vinj4 acmag=0
alter iinj4 acmag=1
ac dec 50 10k 100meg
let ti = (1 + i(vinj4))/(-i(vinj4))

let tv1 = ac1.tv
let ti1 = ac2.ti
let tv2 = ac3.tv
let ti2 = ac4.ti
let tv3 = ac5.tv
let ti3 = ac6.ti
let tv4 = ac7.tv
let ti4 = ti
write pm.raw tv1 ti1 tv2 ti2 tv3 ti3 tv4 ti4
.endc
