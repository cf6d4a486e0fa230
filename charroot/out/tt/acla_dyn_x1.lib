earlier result