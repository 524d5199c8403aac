# Design notes

Each note records one design failure met while the design was built, with its cause and its fix. A figure in a note comes from a schematic run of the bench that the note names or implies (the block's own bench, or the loop bench for whole-loop effects) at the typical corner, unless the note names another corner or says that the figure comes from an extracted layout. The layout notes cite the DRC, LVS and capacitance extraction of the drawn block. The notes whose names begin with model- describe the Verilog-A model and its bench. Their figures come from the model bench's block runs and transistor record at the typical corner, with the OTA and the storage array extracted, or from the model itself where they say so. No other note has a figure from the model.
