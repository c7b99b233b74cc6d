* tia_core, extracted
