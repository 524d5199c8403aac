# Design notes

Each note records one design failure met while the first cut was built, with its cause and its fix. Every figure in a note comes from a schematic run of the bench that the note names or implies (the block's own bench, or the loop bench for whole-loop effects) at the typical corner unless the note names another, made while that block was designed. None comes from an extracted layout or from the model.
