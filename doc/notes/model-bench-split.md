# Model bench kept whole

The model fault reruns the bench of model_residual at every corner, and that bench also runs the 1.45 us transistor record of model_agreement, which is most of its cost (about 3.5 of 5.5 CPU minutes at tt). A split would leave the fault a short bench that fits and runs the model alone.

No split keeps both locked rows on their own figures. A throwaway configuration under /tmp showed how signoff reads them:

| Trial | Result |
|---|---|
| a second bench named model | refused, every bench needs a name of its own of letters, digits, _ and - |
| a second bench printing `model.agreement_deg = 0.2` | the row gave no value, a figure is taken only from the bench named before its dot and printed as NAME = number |
| a fault on spec:model_residual with benches model and model_record | only model was rerun, and signoff passes the command no hint of the row it reruns |

Both locked rows name bench model (model.residual_max_deg and model.agreement_deg), so the transistor record must stay in the bench that the fault reruns. The model bench is therefore kept whole, and the fault still costs a full model bench at each corner.
