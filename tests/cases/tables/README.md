# CONSERV

Before.

<!-- results: begin -->
old table
<!-- results: end -->

After.
