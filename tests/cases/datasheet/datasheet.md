# Demo datasheet

<!-- BEGIN GENERATED TABLES -->
old table
<!-- END GENERATED TABLES -->

Tail text.
