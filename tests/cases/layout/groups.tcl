# tests/cases/layout/groups.tcl -- the groups layout.test builds, as
# key -> mos_group params. Sourced by the Magic script and by the test.
set ::groups [dict create \
  nm_s {type nfet w 1 l 0.5 nf 1 devices {A 2 B 2} pattern ABBA nets {A {d G g G s S} B {d DB g G s S}}} \
  nm_m {type nfet w 2 l 1 nf 1 devices {A 2 B 2} pattern ABBA nets {A {d G g G s S} B {d DB g G s S}}} \
  nm_l {type nfet w 4 l 2 nf 1 devices {A 2 B 2} pattern ABBA nets {A {d G g G s S} B {d DB g G s S}}} \
  pm   {type pfet w 2 l 0.5 nf 2 devices {A 2 B 2} pattern ABBA nets {A {d DA g INP s S} B {d DB g INN s S}} bulk VP} \
  row2 {type nfet w 1 l 0.5 nf 1 devices {A 4 B 4} rows {{A B A B} {B A B A}} nets {A {d DA g GA s S} B {d DB g GB s S}}} \
  grid2d {type nfet w 1 l 0.5 nf 2 dnf 1 devices {A 31 B 1} rows {{A A A A A A A} {A A _ A A A A} {A A A B A _ A} {A A _ A A A A} {A A A A A A A}} nets {A {d DA g G s S} B {d DB g G s S}}} \
  bad_cc2x {type nfet w 1 l 0.5 nf 1 devices {A 4 B 4} rows {{A B A B} {A B A B}} nets {A {d DA g G s S} B {d DB g G s S}}} \
  bad_cc2y {type nfet w 1 l 0.5 nf 1 devices {A 6 B 6} rows {{A B B A} {A A A A} {B B B B}} nets {A {d DA g G s S} B {d DB g G s S}}} \
  bad_cc {type nfet w 1 l 0.5 nf 1 devices {A 2 B 2} pattern AABB nets {A {d G g G s S} B {d DB g G s S}}} \
  bad_gap {type nfet w 1 l 0.5 nf 1 devices {A 2 B 2} pattern ABBA gap 0.2 nets {A {d G g G s S} B {d DB g G s S}}} \
]
set ::caps [dict create cap {w 10 l 8}]
set ::resistors [dict create rser {l 5 n 4 conn series} rpar {l 5 n 3 conn parallel}]
