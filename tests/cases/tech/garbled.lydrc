<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>garbled.lydrc      DRC deck with its rules cut away</description>
 <category>drc</category>
 <text>
poly = input(66, 20)
poly.width(0.15).output("poly.1a")
 </text>
</klayout-macro>
