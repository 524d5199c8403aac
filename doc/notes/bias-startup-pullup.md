# Bias start-up device left on

The first start-up circuit pulled its sense node up with one long PMOS that was as strong as the NMOS meant to pull it down once the core ran. The node sat near 0.63 V, so the kick device stayed on and added current to the running core.

Fix: the pull-up is two 0.42/20 PMOS in series and the pull-down is 20/0.5. The sense node now sits below 30 mV at every corner.
