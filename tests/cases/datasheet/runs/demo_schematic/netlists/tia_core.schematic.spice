* tia_core
