<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
if $in_gds
  source($in_gds)
end
report("split test deck", $report_file)
deep
OFFGRID = false
a = input(1, 0)
b = input(2, 0)
c = input(3, 0)
# a comment that names ab
ab = a &amp; b
(bin, bout) = b.andnot(c)
a.width(10.nm).output("A.W.1", "A.W.1 : width")
ab.space(10.nm).output("AB.S.1", "AB.S.1 : space")
ab.forget
bin.output("B.IN" "B.IN : joined")
c.sized(1.um).output("C.LUP", "C.LUP : first")
c.sized(2.um).output("C.LUP", "C.LUP : second")
ab = c.sized(1.nm)
ab.output("AB.X", "AB.X : reassigned")
if OFFGRID
  a.output("GRID", "GRID")
</text>
</klayout-macro>
