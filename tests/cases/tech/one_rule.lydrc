<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>one_rule.lydrc      DRC deck holding a single rule</description>
 <category>drc</category>
 <text>
poly = input(66, 20)
poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")
 </text>
</klayout-macro>
