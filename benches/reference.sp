* Bench reference current

* push the reference current
* The source's own supply follows vdd, so that a bench that ramps vdd ramps the reference
* with it, and the source leaves 10 uA within 0.3 V of that supply, as a real one would.
* The copy keeps the reference current out of the vdd source's current.
ereference reference 0 vdd 0 1
breference reference iref i=10u*tanh(max(v(reference,iref),0)/0.05)
