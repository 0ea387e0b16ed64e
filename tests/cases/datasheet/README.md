# toy

<!-- begin generated: results -->
old table
<!-- end generated: results -->

Kept text.
