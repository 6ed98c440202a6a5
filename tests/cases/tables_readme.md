# Example

Text before the table, which the tables script keeps as it is.

<!-- begin tables.py results -->

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| a table typed by hand, which the script replaces | | | | | |

<!-- end tables.py results -->

Text after the table, which the tables script keeps as it is.
