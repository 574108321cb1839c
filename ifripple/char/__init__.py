"""Liberty characterisation of the library's cells on their extracted netlists."""
